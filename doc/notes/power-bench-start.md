# Power bench start-up frames

The divider starts in an arbitrary state when the supply ramps, so the first two frames after the ramp are cut short. Frame 0 ends about 75 ps into the run at every corner. Frame 1 ended at 1.138 ns at tt, 1.413 ns at ss and 1.121 ns at ff, so it held four to five reference cycles instead of eight. The ramp also raises upd for a few picoseconds at about 0.08 ns.

The first version of the power bench judged frames 2 and 3, after two loading warm-up frames. At ff frame 1 ended before its upd, and the only upd before frame 3 was the one raised by the ramp. The bench stopped with the leaf 12.2 ps from the reference at the lock codes (16,14), while after the load of frame 3 it was 2.2 ps from it (build/runs/signoff_power_ff_first), so the codes had not been loaded before frame 2. At tt frame 1 also ended before its upd, but the leaf sat 0.3 ps ahead of the reference from 0.8 ns on, so the codes had been loaded, most likely by the upd of the ramp. At ss frame 1 had its upd at 0.421 ns.

Fix: a third loading warm-up frame, so that frame 2, the first whole frame, loads the lock codes, and frames 3 and 4 are judged. The bench requires a upd in the last warm-up frame and in every judged load frame, and none in a judged hold frame. Frame 1 is not checked, because of the upd of the ramp. The extra frame adds 2 ns of the whole core to the run.
