# Duty bench start from an operating point

The duty bench needs the line at code (47,31) in tracking from its first edge, since each of its eleven runs must be short. Loading the code through upd would cost up to a frame and the line's fill after it, so the bench starts from an operating point in which the coarse selects, the fine register and the divider's mode flip-flops are held by `.ic` at the values a load of the code leaves, with load low so that no upd follows. Three failures were met on the way.

The first reference edge did not pass the gate. Only the outputs of the divider's mode flip-flops (search_q, en_q, hold_qn, upd_q) were held, and the latch inside that was not held came out of the operating point in the other state and flipped the flip-flop on release. The first leaf edge then came one period late, and the run needed a period more. Fix: both latches of each of those flip-flops are held (master, master_n and slave).

At ff and -40 C the operating point of the whole core failed in gmin and source stepping after about two minutes, and the transient operating point stopped at once with a time step too small. The same deck converged at tt and ss. Fix: a 10 Gohm shunt on every node (`rshunt=1e10`), which passes 70 pA at the supply, against switching currents of tens of microamperes. The operating point then converged in about 17 s.

At ff a 3 ps maximum step stopped with a time step too small on the first reference edge (node ref, 42 ps into the run), while 2 ps ran the nominal run through. At tt the nominal run stopped the same way at 3 ps, at ff the second seed stopped at 2 ps after the nominal run and the first seed had run through, and at ss and -40 C the first seed stopped at 3 ps. At ss 3 ps ran and read the nominal duty 0.04 points below 2 ps (51.51% against 51.55%) at about two thirds of the cost, and 4 ps read it 0.13 points below. Fix: 3 ps at ss, 2 ps at tt and 1.5 ps at ff. A run that still stops on its step starts the whole bench again at the next smaller step, so every run of a result takes the same step.

The first leaf cycle carries an edge that entered a line at rest and reads 0.3 points below the steady cycles at ss. The bench drops it and measures the next two whole periods, which agree within 0.01 points. These figures are from single nominal runs at ss (build/runs/duty_try_ss, duty_try_ss3 and duty_try_ss4).

## The operating point at ff with seed 2

Failure: in the CI run of commit 36eef7a the duty bench stopped at ff with "every maximum step stopped with a time step too small". Seed 1 ran, and seed 2's operating point failed at both steps: dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last with "trouble with node xcore.ck_path".

The deck of seed 2 was then run for its operating point alone (run folders under /work/runs/duty_ff, outside the repository). It failed in the same way with shunts of 1e8 and 1e10 ohm, with gmin at 1e-10, with itl1 at 1000, with looser abstol and vntol, with gear, with a transient operating point of 1 ns steps, and with every `.ic` line removed. Kept on one block at a time, seed 2's mismatch failed only on div8, within div8 only on its clock gate (the two NANDs that make gated from ck_path, enable and hold_n, eight devices), and each other part of div8 and every other block converged in 30 to 55 s. A converging run puts ck_path low, gate_na high and gated low at time zero, since the reference source starts high.

Fix: gated and gate_na are set by `.ic` to those levels (GATE_START in benches/duty.py). They are not among the held nodes that the bench checks at the end, since both toggle with the clock. With them seed 2's operating point converged in 34 s.
