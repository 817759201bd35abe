# Block measurements at the crossings

The block measurements place their sources from the process of the corner (the stage delay, select settle and upd width of each process, doc/notes/block-measurements.md) and used to read edges at the corner's own supply. A crossing runs a process at another supply or temperature, so both assumptions can fail there.

## Fast devices, hot, at low supply

`signoff sim signoff/itadel.toml model --corner ff --at temp=125 --at vdd=0.665` stopped in the path deck with "7 rising edges at coarse_out for 8 pulses" (build/runs/crossing_model_ff_hot_low_first). No pulse was lost. The deck's end is set from the ff stage estimate of 6 ps, and at 125 C and 0.665 V the path at code 46 took 0.68 ns from the gate, about 7.2 ps a stage, so the last pulse at code 47 was still in the line when the run ended at 2.38 ns.

Fix: fast devices at a lower supply or a higher temperature than the ff corner's take the tt source timing (7.5 ps a stage, 140 ps select settle, 200 ps upd), which covers them. The process, supply and temperature are read from signoff's header.

## Supply of the edge threshold

The measurements read every edge at half of the corner's own supply, 0.3675 V for ff, even when signoff ran ff at 0.665 V. They now read half the supply of signoff's header (the last `.param vdd` in it), so the threshold is at mid-supply at every crossing.

## Detector decision with low passives at ss

`signoff sim signoff/itadel.toml model --corner ss --at rspread=0.85 --at cspread=0.85` stopped in the detector threshold search with "the detector's sample and q disagree at 647.7 ps" (build/runs/crossing_model_ss_fast_rc_first). At the fifth bisection step, a feedback edge 0.31 ps before the reference edge, the sense amplifier's sample node was still low half a period after the clock and rose to 0.65 V by three quarters of a period, while q had taken the low state and held it. Near the threshold the sense amplifier resolves slowly, and the latch behind it samples before it has settled. The controller reads q, so q is the detector's decision.

Fix: the threshold search reads its decision from q alone, a period and a quarter after the clock edge. q must sit within 15% of a rail, and both judged cycles must agree. The late sample itself is not a fault of the loop, because a slow resolution near zero error only turns a tiny error either way.
