# Duty margin and the driver trim

The chain from the reference receiver to the leaf stretches the high time of the clock, mostly in the coarse and fine lines. The stretch is taken out in the driver, whose two inverters carry the edge after the line and set no code-dependent delay. The first inverter of the driver (Np1 and Nn1) has 7 p fins and 5 n fins in place of 6 and 6. Its weaker pull-down slows the falling edge at mid, which delays the trunk's and the leaf's rising edge against their falling edge. The sum of 12 fins keeps the gate load on the fine line's output inverter nearly as it was.

## Cause

With the duty bench's reference at exactly 50% at the receiver input (Duty bench reference below 50%), the nominal leaf duty at ss was 52.60% with the 6+6 driver. Seed 1 of the ten-seed run read 53.84% against 52.75% with the old reference, the same shift of 1.1 points, so the mean plus three sigma at ss was near 55.5%, over the 55% of duty_high. That run was stopped after five seeds, so the figure is an estimate.

The systematic part by block, measured on a nominal run at ss with the old reference (build/runs/duty_try_ss3, 3 ps step), is given below. Each figure is the steady duty at vdd/2 at the block's output, and the change is against its input.

| Node | Block | Duty (%) | Change (points) |
|---|---|---|---|
| rxin_ref | reference source | 49.00 | |
| ck_path | rx | 49.34 | +0.34 |
| gated | div8 gate | 49.46 | +0.12 |
| coarse_out | coarse | 50.75 | +1.29 |
| fine_out | fine | 51.60 | +0.85 |
| trunk | drv | 51.69 | +0.09 |
| leaf | tree | 51.51 | -0.19 |

The mismatch part at ss is a sigma of 1.12 points (1.28 with doubled wire loads). The trim does not act on it. Split by block on the trimmed driver, it comes mostly from the coarse line (doc/runs.rst, Duty bench by block).

## Sizing

The sizes were chosen from nominal runs of the duty bench's deck with the reference set to 50% (build/scratch/trim.py, a scratch script that calls benches/duty.py and is not committed). Each run took 95 to 147 CPU s with five to seven other simulations on the eight cores.

| Corner | Np1 / Nn1 fins | Nominal leaf duty (%) | Path (ps) | Run folder |
|---|---|---|---|---|
| ss | 6 / 6 | 52.60 | 1,078.9 | build/runs/duty2_trim_ss_p6n6 |
| ss | 8 / 4 | 48.11 | 1,085.7 | build/runs/duty2_trim_ss_p8n4 |
| ss | 7 / 5 | 50.48 | 1,081.8 | build/runs/duty2_trim_ss_p7n5 |
| ff | 8 / 4 | 49.35 | 616.1 | build/runs/duty2_trim_ff_p8n4 |

At 8+4 the shift was 4.5 points at ss and 2.3 at ff, against the 2.6 and about 1.6 points needed, so 8+4 overshoots at every corner. The shift scales with the difference of 6/n and 6/p, which gives about 2.1 points at ss and 1.1 at ff for 7+5, and a nominal near 50.5% at each corner. No other split of 12 fins lies between 6+6 and 8+4.

## Results

The duty bench and the line bench were run on the trimmed driver under signoff (Recorded runs, Duty bench). The duty figures are the mean plus and less three sigma of the ten seeds with the reference at 50%.

| Corner | Mean (%) | Sigma (points) | Mean plus 3 sigma (%) | Mean less 3 sigma (%) |
|---|---|---|---|---|
| tt | 50.28 | 0.778 | 52.62 | 47.95 |
| ss | 49.99 | 1.137 | 53.40 | 46.58 |
| ff | 50.34 | 0.560 | 52.02 | 48.66 |
| ss, doubled wire loads | 50.26 | 1.298 | 54.15 | 46.36 |

Both rows are met at every corner with these ten seeds. Over 40 seeds at ss the mean plus three sigma is 55.28%, over duty_high, because seeds 1 to 10 happen to be the narrowest ten of the 40 (doc/runs.rst, Duty bench over 40 seeds). The sigma is the same as with the 6+6 driver (1.12 points at ss), as expected for a trim that keeps the fin count of the inverter.

The driver's delay rose by 1.5 ps at ss (22.02 ps), and the line rows moved by a few picoseconds, all met.

| Figure | ss, 6+6 | ss, 7+5 | ff, 6+6 | ff, 7+5 | Limit |
|---|---|---|---|---|---|
| path_min_ps | 111.1 | 112.7 | 57.8 | 59.1 | at most 200 |
| path_max_ps | 1,076 | 1,079 | 610.8 | 614 | at most 1,800 |
| span_ps | 964.5 | 965.8 | 553.0 | 554.9 | at least 440 at ff |
| fine_step_ps | 2.094 | 2.136 | 1.227 | 1.244 | |
| fine_cover_ratio | 3.27 | 3.412 | 3.31 | 3.374 | at least 1 |

The 6+6 figures are the recorded line runs (build/runs/line_ss_verify and line_ff_verify). The fine step grew by 2.0% at ss and 1.4% at ff, so the load on the fine line did not stay exactly the same with 12 fins. The cause was not split out, and the fine line still covers a coarse step more than three times.

## Cost to the code-step row

The trim makes the driver about 1.5 ps slower at ss, so the lock code at 4.0 GHz there moved from coarse 6 to coarse 5. The handover between coarse 5 and 6 splits over two leaf edges (R15), as the one at the 2.5 GHz lock code (coarse 13) already did, and the down-handover from 6 to 5 now gives the narrowest pulse of the code-step row at ss.

| Figure at ss | 6+6 driver | 7+5 driver |
|---|---|---|
| Lock codes at 4.0 and 2.5 GHz | 6 and 13 | 5 and 13 |
| Handovers at the 4.0 GHz lock code, up and down (%) | 49.45, 49.58 | 44.72, 40.72 |
| Largest edge move beyond the net change at that code (fine steps) | 0.60 | 8.53 |
| min_pulse_pct (at least 40) | 42.58 | 40.72 |
| Margin (points) | 2.58 | 0.72 |

The 6+6 column is the sign-off form of the code-step bench at ss on the untrimmed driver (doc/runs.rst, Code-step bench in sign-off, Runs of the sign-off bench, recorded in commit fe893f1). The 7+5 column is `make codesteprow CORNER=ss` at commit 5ab1d18 (doc/runs.rst, Code-step row on the trimmed driver). The margin left is 1.8 ps of the 250 ps period, less than one fine step at ss (2.136 ps). With doubled wire loads the trimmed driver gives 40.40%, a margin of 0.40 point (doc/runs.rst, Doubled wire loads after the second warm-up pulse). The row was not run with doubled wire loads on the 6+6 driver.

Before the trim the narrowest pulse at ss (42.58%) came from the handovers at the 2.5 GHz lock code. The trim took the mean plus three sigma of the duty at ss from an estimated 55.5%, over duty_high, to 53.40%, and it took 1.86 points from the code-step margin at ss. The handover split is the open fault R15, and the margin comes back only with a one-edge handover. A later change to the driver must be judged on the duty rows and on the code-step row at ss and at ss with doubled wire loads, because any change of its delay can move the lock codes.

## Trim for the 32-fin lattice

The keyed enables changed each seed's draws for the lattice, and the duty bench then missed both rows at ss; the lattice NANDs went from 16 to 32 fins (design review C38). With 7 p and 5 n fins in the driver the nominal leaf duty at ss was 49.40% and the ten seeds' mean 49.23% with a sigma of 1.547 points, so duty_low missed by 0.41 point. Nominal runs at ss with two seeds each (``python3 benches/duty.py --corner ss --nominal --seeds 1,2``, build/runs/trim/t75, t76 and t65, with the driver netlist edited in a scratch worktree for the last two) gave 49.40% for 7+5, 50.54% for 7+6 and 50.39% for 6+5. The driver now has 6 p and 5 n fins, which puts the ten-seed mean near 50.2%, inside the 49.64 to 50.36% that a sigma of 1.547 leaves for both rows. The code-step runs of the keyed loads at ss and tt (build/runs/oe5) read the 6+5 driver in their tracking runs; the figures of the trimmed driver are those of the CI run (doc/datasheet.rst).
