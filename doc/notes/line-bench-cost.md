# Cost of the line bench

The line bench now runs the path deck of the block measurements (benches/blocks_path.sp) instead of the whole core over frames. The deck drives the reference receiver through a copy of the leaf buffer, Rs and 2 fF, and the receiver clocks the real div8 cell in tracking, whose gate drives the coarse line. Coarse, fine, drv and tree follow, and the leaf drives the feedback receiver, with the detector on both receivers as in the core. The controller and the divider's other outputs are not on the path, so upd and the codes are PWL sources placed by the path plan of itadel/blocks.py, and the pulses share the line as in the model bench. The whole run is 5.04 ns at tt, 6.43 ns at ss and 3.78 ns at ff, against 17.06 ns for the frame bench, and it took 255, 304 and 363 CPU seconds at tt, ss and ff under sign-off with about five other simulations on the machine (doc/runs.rst, Line and loop bench cost).

## Pulses

The codes are the eight of the frame bench, taken with the coarse code rising so that the turn only moves outwards:

| Pulse | Code |
|---|---|
| warm-up | (0,31) |
| 1, 2 | (0,31), then (0,0) after a fine load |
| 3 | (1,0) |
| 4, 5 | (12,0) twice, because the first pulse after a jump comes early |
| 6 | (13,0) |
| 7, 8 | (46,0) twice |
| 9, 10 | (47,0), then (47,31) after a fine load |

The warm-up pulse is needed because the div8 gate came up closed at tt and blocked the first pulse after power-up. The first pulse clocks the gate's enable and hold flip-flops, and every edge it may make has gone before the first measured pulse is launched.

A fine code loads as in a search frame. Its upd rises once the pulse before has left the fine output, and the next pulse reaches the fine input a select settle after that upd falls, so the fine output is idle while upd is high. The bench checks that the fine output stayed low during every fine upd, and that both fine ranges are positive. It also runs the select check of the block deck on every pulse.

## Against the frame bench

Every path is from the rise at the receiver input to the rise at the leaf. The block delays agree with the frame bench within 0.06 ps at tt, and the paths at (0,0), (0,31), (1,0) and (47,31) within 0.2 ps. The paths at (12,0), (13,0), (46,0) and (47,0) read 0.7 to 1.3 ps longer at tt. Each of these pulses follows the pulse ahead by 210 to 430 ps through the same units, while in the frame bench every pulse ran 2 ns after the last. The pulse at (47,31) follows the one at (47,0) by 710 ps and reads as in the frame bench, so the fine range at coarse 47 reads 1.3 ps smaller and fine_cover_ratio reads 2 to 4% lower. With a upd on the same code after the last pulse, the path at (47,31) stayed within 0.15 ps of a run without it, so upd is not the cause. Pulses in tracking at 4.0 GHz are 250 ps apart, closer to this deck than to the frame bench.

At ff the deck runs at 1 ps, the step of the block deck, where the frame bench ran at 1.5 ps. Its paths match the frame bench's 1 ps record (line_ff_verify below) within 0.1 ps and are 0.5 to 1.7 ps shorter than the frame bench at 1.5 ps.

## Frame bench

The frame bench (benches/line.sp, still used by studies/table.py and studies/select_settle.py) runs the whole core on transistors. The sections below record its cost and time step.

The line bench runs the whole core on transistors. The gate in div8 passes one reference pulse a frame, and each frame of eight reference cycles (2 ns at 4.0 GHz) gives the path at one code. The cost is set by the simulated time. Nearly every step of the run is at the maximum step, because the reference and the divider switch every half period. The ss run of the old bench took 19,137 points for 35 ns at 2 ps, and the core costs about 70 ms of CPU a point on one core. The bench therefore costs about 35 to 40 CPU seconds a simulated nanosecond at 2 ps and about twice that at 1 ps.

### Cost before

The old bench ran 2 warm-up words, 14 codes and 1.5 frames after the last word, 35 ns in all. The last pulse reached the leaf at 30 ns, so the last 5 ns measured nothing. It cost 1,389 CPU seconds at ss (build/runs/line_ss_verify) and 2,562 at ff (build/runs/line_ff_verify), where the step is 1 ps.

### Codes

The frame bench measured eight codes, each for the rows below, and the path deck measures the same.

| Code | Needed for |
|---|---|
| (47,31) | path_max_ps, span_ps, fine range at coarse 47 |
| (47,0) | fine range at coarse 47, step 46 to 47, mean coarse step |
| (46,0) | step 46 to 47 |
| (13,0), (12,0) | step 12 to 13, the middle of the line |
| (1,0) | step 0 to 1 |
| (0,31) | fine range at coarse 0 |
| (0,0) | path_min_ps, span_ps, fine range and step at coarse 0, block delays |

The fine range is read at coarse 0 and 47 only. The fine line is driven by the same output stage of the coarse line at every code, and the recorded ranges at coarse 0, 24 and 47 agreed within 0.08 ps at ss and 0.02 ps at ff. The coarse step alternates with the parity of the unit. The steps from even codes were the larger at both recorded corners (19.45, 19.82 and 19.39 ps against 18.88, 19.12 and 19.18 ps at ss), so only pairs from even codes are kept, at the start, a quarter of the way along and the end of the line. An odd step larger than every even one would not be seen, and the row would then read high.

The codes are run from the longest path down. The path at a code depends on the frames before it by up to 0.5 ps. The runs point to a unit that has not carried a pulse for some frames being slightly faster than one that carried the last pulse. In the old bench, codes 12 and 46 came after jumps up by ten units, and in the first runs of the new set (rising order) code 46 came after a jump of 33 units. With every code reached from above, each unit of a measured path carried the previous frame's pulse, as in tracking. The change is seen at ss with the same 2 ps step (line_ss_2p against line_ss_verify): paths at (12,0) and (46,0) rose by 0.34 and 0.31 ps, and every other path moved by 0.11 ps or less. The step from 12 to 13 then reads 19.40 ps instead of 19.82 ps.

Both warm-up words are still needed. Frame 0 ends 75 ps into the supply ramp, and the pulse of frame 1 runs through the power-up state of the selects, not the code asked for (396.6 ps in line_ss_2p, where both words ask for (47,31)). Frame 2 is the first valid frame.

The frame bench stopped 250 ps after the launch of the last pulse, which is the 200 ps limit of the path at (0,0) plus 50 ps. With 10 words at 4.0 GHz that is 17.06 ns instead of 35 ns. If the last path is longer than that, its code has no path and the bench fails.

### Time step at ff

With trap at a 2 ps step, ff stops at 129 ps with a singular matrix at the thermal node of a detector device (n.xcore.xpd.nntsel#t) and a time step too small. The failing node moves with the options, which points to Newton steps that diverge at the fast edges of ff at -40 C rather than to one floating node. The short runs below staged benches/line.sp as the bench does, with the old codes, the option added and the run stopped at 1.5 ns (4 ns for the first two). They were made by a short script that is not kept, and their folders are build/runs/probe_NAME.

| Probe | Step | Options | Result |
|---|---|---|---|
| ff2p | 2 ps | none | stopped at 129 ps, singular at xpd.nntsel#t |
| ff2p_rshunt | 2 ps | rshunt=1e12 | stopped at 129 ps, trouble at node ref |
| rshunt_gmin | 2 ps | rshunt=1e12, gmin=1e-15 | stopped at 129 ps, trouble at node ref |
| gear | 2 ps | method=gear | ran 1.5 ns, 62.0 CPU s |
| gear_rshunt | 2 ps | method=gear, rshunt=1e12 | ran 1.5 ns, 58.8 CPU s |
| rshunt_reltol | 2 ps | rshunt=1e12, reltol=1e-4 | ran 1.5 ns, 79.0 CPU s |
| gear3_ff | 3 ps | method=gear | stopped at 124 ps, singular in coarse unit 8 |
| gear4_ff | 4 ps | method=gear | stopped at 118 ps, singular in coarse unit 20 |
| trap2_ss (ss) | 2 ps | none | ran 1.5 ns, 57.5 CPU s |
| trap4_ss (ss) | 4 ps | none | ran 1.5 ns, 37.3 CPU s |

Gear at 2 ps then failed in the full run at 3.18 ns, just after the fall of the first measured pulse, with a singular matrix in coarse unit 0 (line_ff_gear2p). Trap at 2 ps with rshunt=1e12 and reltol=1e-4 ran the whole bench, but the smaller reltol needs about a third more time points (1,174 against 855 for gear over the first 1.5 ns), and the path at (47,31) was 0.8 ps longer than in the 1 ps record. No option was found that runs ff at 2 ps within 0.5 ps of the record. Trap at 1.5 ps runs through without options, and the frame bench used it at ff. Its paths are 0.35 ps longer at (0,0) and 1.7 ps longer at (47,31) than the 1 ps record (line_ff_1p5). Note that this is more than the shift of the 2 ps run with reltol=1e-4, so at ff the Newton tolerance matters as much as the step. The other benches keep 1 ps at ff through max_step().

A 4 ps step at ss costs two thirds of 2 ps but lengthens the path at (47,31) by 8.1 ps and at (0,0) by 1.4 ps (line_ss_4p), so tt and ss keep 2 ps.

### Runs

Every run is `python3 benches/line.py --corner C --run build/runs/FOLDER` with the options shown, on one core while other simulations shared the machine. The runs marked rising had the eight codes in rising order and a stop 1.85 ns after the last launch, a state of the bench that was not kept. The others have the frame bench's last order, which stopped at 17.06 ns.

| Folder | Corner | Step and options | Stop (ns) | CPU s | path_min_ps | path_max_ps | span_ps | fine_cover_ratio |
|---|---|---|---|---|---|---|---|---|
| line_ss_verify (record) | ss | 2 ps | 35 | 1,389 | 111.1 | 1076 | 964.5 | 3.27 |
| line_ss_4p | ss | --step 4p | 17.19 | 388 | 112.6 | 1084 | 971.2 | 3.30 |
| line_ss_2p | ss | 2 ps | 17.19 | 604 | 111.1 | 1076 | 964.5 | 3.35 |
| line_ss_final | ss | 2 ps | 17.06 | 811 | 111.1 | 1076 | 964.5 | 3.35 |
| line_ff_verify (record) | ff | 1 ps | 35 | 2,562 | 57.8 | 610.8 | 553.0 | 3.31 |
| line_ff_gear2p | ff | --step 2p --option method=gear, rising | 18.66 | | stopped at 3.18 ns | | | |
| line_ff_2p_rshunt_reltol | ff | --step 2p --option rshunt=1e12 --option reltol=1e-4, rising | 18.66 | 986 | 57.9 | 611.6 | 553.7 | 3.21 |
| line_ff_1p5 | ff | --step 1.5p (the frame bench default) | 17.06 | 759 | 58.2 | 612.5 | 554.3 | 3.31 |
| line_tt_final | tt | 2 ps | 17.06 | 601 | 78.9 | 798.3 | 719.5 | 3.29 |

The ratio of line_ff_2p_rshunt_reltol is low, most likely because code 46 came after a jump of 33 units in that order. Its step from 46 to 47 read 11.84 ps, against 11.36 ps in the record and 11.27 ps in line_ff_1p5. There is no tt record on the present cells.

### Result

The frame bench cost 601 CPU seconds at tt (line_tt_final, 9,331 points), 811 at ss (line_ss_final, 9,340 points) and 759 at ff (line_ff_1p5, 12,199 points), against 20 minutes (1,200 s). The CPU time of one deck depends on the load of the shared machine. line_ss_2p did slightly more work than line_ss_final in 604 s, so a point cost from 64 to 87 ms. At 87 ms a point the ff run would take about 1,060 s, still under the limit. It stayed above the 8 minutes planned for it in the CI table.

The path rows match the ss record to 0.01 ps. At ff they are 0.35 to 1.7 ps longer because of the 1.5 ps step. The cover ratio reads 2% higher at ss than the record, because the paths at 12 and 46 are no longer read after long jumps up. At ff it matches the record.
