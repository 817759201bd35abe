# Time step too small at ff

At ff and -40 C the line bench, the offset bench and the search bench stopped with "Timestep too small", at power-up and at ordinary reference edges, around the reference node or a receiver node, once with a singular matrix at an internal node of a coarse select inverter. A 2 ps maximum step was the cause: gear integration, the dense solver, a slower supply ramp, 200 ohm at the source and a pre-driver inverter each failed to clear it on their own.

Fix: a 1 ps maximum step at ff (benches/line.py picks it by process corner), 2 ps at tt and ss. The ff line bench then costs about 80 CPU seconds a simulated nanosecond (14 ns of benches/line.sp in 1,115 s, build/runs/line_tr_ff).

## Tracking to search and the 2.5 GHz handovers at ff

`make tracksearch CORNER=ff` on the fine cell of commit 12e9d82 stopped with "timestep too small" at the corner's 1.5 ps step, with a singular matrix at xcore.xcoarse.x23.de_x about 1.06 ns into the first search frame (design review C47). The study now takes `--step`, and with 1 ps it ran through. The code-step run at ff and 2.5 GHz on commit b0ddb42 (lock code 30, `--clock own --rates 2g5`) stopped the same way at 7.29 ns in its tracking run and was not run again with `--step 1p`. Cause: not traced beyond the stopping node; a 1 ps step is the known workaround; 1.5 ps was chosen at ff because it runs at about two thirds of the cost of 1 ps (benches/line.py, line_step).
