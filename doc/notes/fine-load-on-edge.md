# Fine code loaded on the line's own edge

The fine register is five latches that are open while `load` is high. In tracking, `load` rises on the fall of the line's output in the period after upd, so every load starts where the line is quiet, whatever the phase of upd. The latch stays open until out rises again, which is harmless because the code inputs do not change between cycle 0 and the next frame.

upd is stretched by eight small inverters into `pend`. A latch open while out is low samples `pend` at each rise of out, and a second latch, open while out is high, passes the sample on as `armed` and holds it from the fall of out. `armed` therefore has half a period to settle and never moves while `load` can be high. With upd exactly one period wide, at least one rise of out samples `pend` cleanly. A second load may follow the first, but it writes the same code. In the recorded runs the first edge on the new code entered the line 1.2 to 2.1 periods after upd rose.

In search no edge may pass while upd is high. A set-reset latch `seen` is set when out is high at any time while upd is high, which is always so in tracking, since out is high for at least a quarter of that period. When upd falls and `seen` is low, `search_load` opens the register for the delay of the inverter chain. The line must then still be idle. At 4.0 GHz this holds if upd falls within about half a period after the cycle-5 edge, ahead of the gated pulse launched at cycle 6. It also holds for the previous frame's gated pulse, which leaves the fine line by cycle 3.5 of the next frame even at maximum code at ss with doubled wire loads. The keyed cell blocks `search_load` by the latch `tracked` in place of `seen` (fine-track-to-search.md).

The unit loads are now device-dominated. Each unit is a 4+4-fin transmission gate to a 14-fin n and a 14-fin p gate capacitor, so one of the two capacitors is inverted on either edge. Doubled wire loads move the step by 8% in tracking at 4.0 GHz and the range of a pulse from an idle line by 11% (doc/runs.rst).

## Failures met on the way

A first cut with a 2+2-fin switch gave rising steps of 0.40 to 0.64 ps at codes 0 to 4 against 1.65 ps at codes 16 to 31 (tt, 4.0 GHz, build/runs/fine_load_tt_4g_first). On the fast edges of low codes the switch resistance hid part of the capacitor. A 4+4-fin switch brings the low steps to about half the high ones; the rest is still open (see below).

In the same run every search frame kept the code of the last tracking frame. Six 1-fin inverters and a 1-fin p stack gave a `search_load` pulse too short to write the register. Eight inverters and a 2-fin stack write it (build/runs/smoke_tt).

At ss the path from the fall of out to sel4 took 65 ps on rvt devices, against about 55 ps between the fall of out and the next rise of in at 4.0 GHz and code 31. Changing from 31 to 0, sel4 was still moving when the next edge entered, and that edge came 0.9 ps late (build/runs/fine_load_ss_4g_rvtload). Two changes fixed it. The load gate, pass gates and select drivers are slvt, and f is buffered in the cell with the latches held by 1-fin inverters, so a write no longer fights the select drivers. The path now takes about 37 ps at ss.

With 17 and 18-fin inverters the fine range at ss with doubled wire loads, for a pulse from an idle line, was 61.3 ps, 3.52 times the least coarse step of 17.4 ps against 3.5. One more fin in each inverter (18 and 19) brings it to 57.5 ps, 3.31 steps, and the range at ss to 2.49 times the largest step.

A deck that tied the cells' vss to a 0 V source aborted on "timestep too small" at the rise of upd in a search frame. The bench now ties vss to ground, as benches/line.sp does.

## Still open

The step grows along the code. At tt and 4.0 GHz the rising step runs from 0.69 ps at the lowest codes to 1.52 ps at the highest (studies/fine_step.py), because a unit counts for less on the fast edges of low codes. Twelve codes span 13.1 ps at the bottom of the range and 16.3 ps at the top, against a coarse step of 13.8 to 14.9 ps. A handover step ratio calibrated at one end of the range is therefore off by about two codes at the other end. A larger switch would narrow the spread at a cost in code-0 delay and load-path time; no bench has run one.

The first edge after a large change, and the gated pulse after the idle line of search, sits up to about 7% of its delay beyond the settled delay of its code at ss and 4.0 GHz with doubled wire loads, and up to 2% short of it. The line's nodes do not settle fully between edges there. studies/fine_load.py accepts such edges, so it also reports the time from the end of each swing of sel4 to the next edge at the line's input, which was 8.4 ps or more in every run.

When the controller moves from tracking to search, the last tracking edges can still pass the fine line while upd is high. `seen` is then set, and no later rise of out samples `pend`, so that frame keeps its old code until the next load. studies/track_to_search.py runs this case at 4.0 GHz (doc/runs.rst, Tracking to search). In the keyed cell of handover-one-edge.md, where tok stands in for `pend`, the load is missed when the last tracking pulse at the fine output rises before tok and falls after upd rises, as at ss from tracking at coarse 36 and at tt from (47,31). This cell missed from coarse 36 at ss too. The first search frame then runs at the old fine code. At the lock codes the line is idle long before upd. The latch `tracked` of fine-track-to-search.md removes this miss.

## Mismatch and duty

The two inverters carry the whole load at code 31. studies/fine_mismatch.py raises one device's threshold by one sigma at a time (20 mV over the square root of its fins) and measures the high time at the fine output at ss, 4.0 GHz and code 31. The changes are 0.57, -0.72, -0.85 and 0.82 ps for Nline1n, Nline1p, Nline2n and Nline2p, so the line adds 1.8% to the three-sigma duty, against 3.1% for 14-fin inverters with 2+2-fin switches. With the lattice's 2% in quadrature, 1% for the receiver and gate and 1.5% systematic, the duty at code (47,31) at ss is estimated at 5.2% against 5%. Halving the line's share would need about four times the fins in the inverters and in every unit.
