# Cost of the whole core on transistors

The analog core has 3,144 devices, 2,630 of them in the coarse line. At a 1 ps maximum step it ran at about 100 s of CPU a simulated nanosecond at tt (6 ns of benches/line.sp in 9 min 57 s on a loaded machine, build/runs/line_tr_tt), which would put the closed loop at over an hour.

Fix: a 2 ps maximum step and the KLU solver brought a 3 ns run from 293 s to 137 s (about 46 s a nanosecond). Edge-to-edge delays moved by 0.05 ps or less against the 1 ps step, and absolute edge times by about 0.5 ps, which cancels in the loop's comparison of two edges. A 5 ps maximum step aborted with a time step too small 78 ps into the run.
