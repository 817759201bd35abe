# Block measurements for the loop model

`itadel/blocks.py` measures, at one corner and in one run folder, the delays, the detector threshold and the noise estimates that the loop model and the loop bench need. Every figure comes from transistor simulations of the cells as built, staged through $SIGNOFF_HEADER and $SIGNOFF_NETLIST under sign-off and from the corner's own header otherwise. Nothing is read from an earlier run and nothing is cached.

```
from itadel import blocks
result = blocks.measure("ss", "build/runs/blocks_ss")
print(blocks.figures(result))
```

The same runs from the shell with `python -m itadel.blocks --corner ss --run build/runs/blocks_ss`, which prints the figures as `name = number` lines and exits 1 on any failed simulation or check.

## Decks

Five decks run in sub-folders of the run folder, one at a time.

| Deck | Circuit | Gives |
|---|---|---|
| benches/blocks_path.sp | Leaf buffer, Rs and 2 fF into rx, the real div8 in tracking, then coarse, fine at code 0, drv, tree, and the leaf into Rs, 2 fF and the feedback receiver, with the pd on both receivers as in the core | The rising path from the gate output to the leaf at each simulated coarse code, and the block delays at code (0, 0) |
| benches/blocks_fine.sp | Copy of the coarse line's last two NAND stages with the dummy, then fine, drv, tree, and the leaf into Rs and 2 fF | The rising delay from the fine line's input to the leaf at every fine code |
| benches/blocks_rx.sp | Leaf buffer, Rs and 2 fF into rx, the real div8 in tracking into a copy of the coarse line input, the real pd clocked from outb | rx_ps and gate_ps, the median over cycles 4 and 5 at 4.0 GHz |
| benches/blocks_offset.sp | Two leaf buffers through Rs and 2 fF into two rx cells, each path branch loaded by copies of the div8 clock and gate inputs, the pd with strobe held high | The detector's sample at one feedback delay |
| benches/blocks_noise.sp | A copy of each path stage, self-biased at its switching point | Output noise density of each stage |

Codes, upd and the launch are PWL sources written into `plan.spice` beside each deck. The path and rx decks use a 2 ps maximum step at tt and ss and 1 ps at ff, the fine deck 2 ps and the offset deck 1 ps at every corner.

## Path over coarse codes

The coarse line is 2,678 of the path deck's devices, so the path deck is the cost of the whole measurement, and only six coarse codes are simulated: 0, 1, 22, 23, 46 and 47. Each of them gets one settled pulse. The other codes are interpolated linearly between simulated codes of the same parity, because the step alternates by up to 1 ps between even and odd codes. The output lists the simulated codes as `coarse_measured = 6` and `coarse_<c>_simulated = 1`.

The codes are taken in rising order, so the turn only moves outwards. For each step the code bits change after the previous upd has fallen, upd rises once the pulse before has left the turn unit, and the next pulse is launched to reach the lowest changed unit a select settle after upd rose. On long codes two pulses are in the line at once. A jump's upd is twice as wide and its pulse comes one upd width later, because the change runs down the whole jump and back before the old turn unit may let go. The sources are placed from these estimates:

| Corner | Lattice stage (ps) | Select settle allowed (ps) | upd width (ps) | Pulse width (ps) |
|---|---|---|---|---|
| tt | 7.5 | 140 | 200 | 80 |
| ss | 10.5 | 210 | 250 | 80 |
| ff | 6.0 | 105 | 140 | 45 |

The slowest select change, an odd unit leaving the turn, settled 126, 170 and 97 ps after upd at tt, ss and ff. The upd width at tt and ff is narrower than one period at 4.0 GHz to save simulated time. A timing that does not hold is not trusted: when a pulse reaches each unit up to its turn, that unit's forward and turn selects must be within 15% of vdd of the rail that the code asks for, or the measurement stops. The least distance found is printed as `select_margin`, in fractions of vdd from the rail. The simulated codes must also rise with code, each step within half and twice the mean step.

The first pulse after a jump comes early. In the runs below the second pulse at 22 came 1.2, 1.9 and 1.0 ps later than the first at tt, ss and ff, and the second at 46 came 0.2 to 0.3 ps later. At ss a upd of twice the width before the first pulse left the step from 22 to 23 at 21.0 ps (commit 8442c8c), and a second pulse with no upd before it at 21.15 ps (commit 631a90a), against 19.39 ps from 0 to 1. Only a second pulse with a upd of its own gives the step of the other codes, so the deck runs 0, 1, 22, 22, 23, 46, 46, 47 and keeps the second pulse at 22 and 46. The earlier runs used the command and folder below at the commits named. The select check passed in each of them, so the cause is not a select left unloaded. It was not traced further.

Leaving out codes 2 and 3 costs little accuracy. In an earlier version of the deck that also simulated them, with the pulse at 22 still early, interpolating between codes 0 and 22 and between 1 and 23 missed codes 2 and 3 by 0.21 and 0.27 ps at tt and by 0.22 and 0.38 ps at ss (build/runs/blocks_tt_first and blocks_ss_second).

`coarse_<c>_ps` is rx_ps plus gate_ps plus the path from the gate output to the leaf at coarse code c and fine code 0. The path deck drives the line from the div8 cell itself, so a change to the gate reaches the measurement. The div8 gate can come up closed, and at tt it blocked the first pulse after power-up, so a warm-up pulse at the first code runs ahead of the measured ones and clocks the gate's enable and hold flip-flops. It may or may not pass, and it has left the leaf before the first measured pulse is launched. A upd on the last code follows the last pulse as it follows every other. The sources are placed for six stage delays from the source to the gate output (42 ps at tt). The block delays rx_ps, gate_ps, coarse0_ps, fine0_ps, drv_ps and tree_ps are the rising delays along the path at code (0, 0), in the names that itadel/fit.py reads. coarse_step_mean_ps is (coarse_47_ps less coarse_0_ps) over 47.

## Fine line

The fine deck runs one pulse a code at the 4.0 GHz rate (250 ps period, 125 ps high): codes 0 to 31, then code 0 twice. upd spans each pulse's rise at the fine output, where the register samples it, the code for the next pulse changes 112 ps after the launch, and the pulse's own fall at the output loads it. At ss and code 31 the output rises about 100 ps after the launch, and at code 0 it falls about 160 ps after it. `fine_<f>_ps` is the delay at code f less the delay at code 0, so `fine_0_ps` is 0, and fine_step_ps is fine_31_ps over 31. A code that adds no delay is kept as measured and counted in `fine_falling_codes`, so that a faulty fine line reaches the loop model, whose lock rows then judge it. The first pulse at code 0 after the change from 31 came up to 0.13 ps early (at ss), so the second one is compared with the first pulse of the run and must match within 0.1 ps.

## Detector threshold

`offset_ps` is the settled error e = t(leaf) less t(reference), at the receiver inputs, at which the detector's sample turns. The sample is high (short path) for e below `offset_ps`. Both receivers are the same cell with the same loads and no mismatch, and both are driven through a leaf buffer, Rs and 2 fF.

Each step is a transient of five cycles at 4.0 GHz with the feedback source delayed by a fixed skew. The decisions of cycles 2 and 3 are read from q, the held output that the controller reads, a period and a quarter after the clock edge. q must sit within 15% of a rail, and the two cycles must agree. The first two runs place the feedback edge 5 ps early and 5 ps late. The sample must read 1 early and 0 late, otherwise the run stops: a sample of the same value at both ends means the threshold lies outside the bracket, and 0 early with 1 late means the detector's output is inverted. Seven bisection steps follow, a fixed count, and `offset_ps` is the middle of the last bracket, whose width is printed as `offset_resolution_ps` (about 0.08 ps).

## Noise estimates

`line_jitter_ps` and `sample_noise_ps` are estimates. ngspice has no periodic noise analysis, and the kit's model cards carry no noise parameters, so .noise uses BSIM-CMG's default noise parameters. The noise deck uses the default sparse solver, because KLU breaks .noise.

The analog core is flattened from the cell netlists, and each stage on the path is copied from it: the devices channel-connected to the stage's output, the resistors and capacitors on those nets, and the gates the stage drives, with their channels on a rail. The stage's other inputs are held high, and the fine line's unit switches are held off (fine code 0). A loop of 1 Mohm and 1 mF holds each stage's input at its output's DC level, so the stage sits at its switching point, and the loop's pole at 0.16 Hz is far below the band. A shunt of 1 Tohm on every node lets the operating point converge without source stepping and moves no noise density by more than 0.05%.

For each stage, the output noise density is integrated from 1/(2 pi t) to 1 THz, where t is the 20 to 80% time of the stage's own edge, and divided by the slope of that edge at mid-supply. Noise slower than the edge is not counted, because the node sits at a rail between edges. The slopes come from the rising pulse at code (0, 0) in the path deck for the fine line, driver and tree, from the pulses at codes 22 and 23 (units 2, 3, 22 and 23) for the lattice stages, from the rx deck for the receiver and gate, and from the last bisection step of the offset deck for the sample side.

`line_jitter_ps` sums the stage figures in quadrature over the path from the reference receiver's input to the leaf at the lock code for 4.0 GHz, the coarse code whose path at fine code 16 is nearest 250 ps (printed as `jitter_lock_code`). At code c the lattice contributes c forward stages, the turn, and c + 1 return stages. `sample_noise_ps` sums the four stages of each receiver to its detector output and the pd's input inverters on ck and d. The sense amplifier's own noise is not included.

## Results

All figures below come from `python -m itadel.blocks --corner C --run build/runs/blocks_C` on one core of the shared machine, with its output in build/blocks_C.txt. CPU seconds are user and system time of the ngspice runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| coarse_0_ps, path at code (0, 0) | 79.04 | 111.51 | 58.03 |
| coarse_47_ps | 751.13 | 1012.66 | 573.75 |
| Simulated steps 0 to 1, 22 to 23, 46 to 47 (ps) | 14.70, 14.75, 14.72 | 19.39, 19.44, 19.48 | 11.26, 11.24, 11.25 |
| coarse_step_mean_ps | 14.30 | 19.17 | 10.97 |
| fine_31_ps | 48.34 | 63.70 | 37.97 |
| fine_step_ps | 1.559 | 2.055 | 1.225 |
| rx, gate, coarse 0, fine 0, drv, tree (ps) | 14.62, 9.59, 11.86, 10.45, 14.37, 18.15 | 20.01, 12.59, 16.02, 14.51, 20.71, 27.67 | 10.95, 7.62, 9.04, 7.78, 10.36, 12.29 |
| offset_ps (resolution) | -0.117 (0.078) | -0.038 (0.077) | -0.273 (0.077) |
| sample_noise_ps, estimate | 0.040 | 0.076 | 0.025 |
| line_jitter_ps, estimate (lock code) | 0.068 (10) | 0.112 (6) | 0.046 (16) |
| select_margin | 0.973 | 0.976 | 0.972 |
| CPU seconds: path, fine, rx, offset, noise | 128, 25, 4, 18, 6 | 178, 24, 4, 17, 4 | 184, 24, 7, 16, 1 |
| cpu_s | 181 | 228 | 231 |

## Comparison with the line bench

The line bench measures the whole path in search frames (doc/runs.rst, build/runs/line_ss_verify and line_ff_verify). Its maximum path is at code (47, 31), which here is coarse_47_ps plus fine_31_ps.

| Figure | ss, line bench | ss, blocks | ff, line bench | ff, blocks |
|---|---|---|---|---|
| path_min_ps | 111.1 | 111.51 | 57.8 | 58.03 |
| path_max_ps | 1076 | 1076.36 | 610.8 | 611.71 |
| span_ps | 964.5 | 964.85 | 553.0 | 553.68 |
| coarse step (ps) | 18.88 to 19.82 | 19.39 to 19.48 (mean 19.17) | 10.66 to 11.49 | 11.24 to 11.26 (mean 10.97) |
| fine step (ps) | 2.094 | 2.055 | 1.227 | 1.225 |
| rx, gate, coarse 0, fine 0, drv, tree (ps) | 20.0, 12.5, 16.1, 14.3, 20.5, 27.8 | 20.01, 12.59, 16.02, 14.51, 20.71, 27.67 | not recorded | 10.95, 7.62, 9.04, 7.78, 10.36, 12.29 |

At ss the blocks give a path 0.41 ps longer than the line bench at code (0, 0), 0.36 ps longer at (47, 31) and a span 0.35 ps longer. At ff the differences are 0.23, 0.91 and 0.68 ps. The block delays at ss agree within 0.21 ps. The simulated coarse steps all go from an even to an odd code, which is the longer step of the pair, and lie inside the line bench's range at both corners. The fine step is 1.9% below the line bench's at ss and 0.2% below at ff. The line bench takes it from single pulses in search frames, after an idle line, while the fine deck runs at 4.0 GHz. The line bench has no run at tt on the present circuits (line_tt predates the present fine line), so tt is not compared.

## Time step at ff

At ff and -40 C the path deck stopped with a time step too small at a 2 ps maximum step and at 1.5 ps, at times from 0.42 to 1.75 ns that moved with small changes to the deck, once just after upd rose. Gear integration, a damped trapezoidal rule (xmu of 0.45) and a shunt on every node did not clear it. With the gate copy on rvt devices it ran once at 1.5 ps but still stopped at 2 ps, and without the feedback receiver it stopped at 2 ps too. The path and rx decks therefore run at 1 ps at ff, like the line bench. The fine deck stopped at 2 ps with the feedback receiver on its leaf and ran without it, so it leaves the receiver out. Against the run at 1 ps with the receiver, fine_16_ps and fine_31_ps moved by 0.08 and 0.06 ps.

## Open points

- The offset deck loads both receivers' path branches with branch_load, the same six devices as the rxload cell that spice/core.spice places on fb_path, so offset_ps is the threshold of the receivers as the core loads them.
- The noise estimates hold the fine line at code 0 and take the lattice stages at units 2, 3, 22 and 23 for every unit.
- A pulse's delay depends a little on what the line did a few hundred picoseconds before. The path deck spaces its pulses by 206 to 433 ps and the fine deck runs at 4.0 GHz, so the figures are those of a line carrying edges, not of an idle line in search.
- CPU time on this machine grows with its load. The path deck at tt took from 118 to 172 s in runs of nearly the same length, and at ff an earlier version of the decks came to 341 s. The measurements above used 181 to 231 s, at a load average between 4 and 6 on the eight cores, so ff has about 70 s in hand against 300 s.
