# Time step too small at ff

At ff and -40 C the line bench, the offset bench and the search bench stopped with "Timestep too small", at power-up and at ordinary reference edges, around the reference node or a receiver node, once with a singular matrix at an internal node of a coarse select inverter. A 2 ps maximum step was the cause: gear integration, the dense solver, a slower supply ramp, 200 ohm at the source and a pre-driver inverter each failed to clear it on their own.

Fix: a 1 ps maximum step at ff (benches/line.py picks it by process corner), 2 ps at tt and ss. The ff line bench then costs about 80 CPU seconds a simulated nanosecond (14 ns of benches/line.sp in 1,115 s, build/runs/line_tr_ff).
