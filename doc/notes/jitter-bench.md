# Jitter bench

`benches/jitter.py` estimates the random jitter that the line adds to the reference when the loop is locked at 2.5 GHz, at one corner, and prints it as `rj_ps` with its split by block and into thermal and flicker noise. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate from .noise at the bias points that each stage passes through during its edge and from the delay sensitivity of each node. The kit's model cards carry no noise parameters, so .noise uses BSIM-CMG's default noise parameters, and every figure below carries that caveat.

```
.venv/bin/python benches/jitter.py --corner ss --run build/runs/jitter_ss
signoff sim signoff/itadel.toml jitter --corner ss
```

## Path deck

`benches/jitter_path.sp` holds the whole path of one period, from the reference receiver's input to the leaf, with every block loaded by its next stage.

| Part | Circuit |
|---|---|
| Reference | Source through a copy of the leaf buffer, 8 fF, Rs of 200 ohm and 2 fF into the reference receiver |
| Divider | The real div8 in tracking (search and load low), its gate output into the coarse line |
| Line | coarse, fine, drv and tree as built, codes held by DC sources |
| Feedback | Leaf through Rs and 2 fF into the feedback receiver, both receivers into the pd |

Both lines load their codes from one upd pulse of the corner's width, starting at 110 ps, while the line is idle. The fine code is 16, mid-scale, as in the block measurements. The div8 gate holds back one or two reference edges after start-up, so a narrow first pulse at 120 ps clocks the divider and three line edges follow at a 400 ps period from 380 ps. An edge counts as passed when the gate output rises within half a period of it. The first edge through follows an idle line and comes about 0.1 ps early at the leaf, so it is not measured. Two or more of the later edges must reach the feedback receiver before the run ends, and the first and last of them must agree within 0.2 ps at every node of the path, or the run stops. The last gives the figures. When the gate holds back the first line edge as well (at ss with doubled wire loads), later runs of the deck get a fourth line edge, and a run at the lock code left with one measured edge is repeated with four.

The lock code is the coarse code whose path from the reference receiver's input to the feedback receiver's input, at fine 16, is nearest 400 ps. The first code tried comes from the corner's lattice stage estimate. The run measures its own path and its coarse step (the mean forward unit plus the mean return unit, turn excluded), and when the nearest code differs, the deck is run again at that code, up to three runs. The figures always come from a run at the lock code itself. The fine code must read loaded (sel4 above 0.8 vdd) at the measured edge.

## Stage noise

Every inverting stage of the edge is measured on its own: 6 receiver and gate stages, 2c + 2 coarse stages at code c, and 6 in the fine line, driver and tree. For each stage the transient gives the mid-supply crossing, the times of 10% and 90% of the swing, the slope over 30 to 70%, and the input and output voltages at seven points evenly spaced between 10% and 90% and at the crossing. These are the bias points of the edge.

`benches/jitter_noise.sp` holds a copy of the stage at each bias point, taken from the flattened core as in the block measurements (channel-connected devices, their resistors and capacitors, and the gates they drive). The copy's input and output are held by DC sources at that bias point, other inputs at their levels in the path (selects on, fine switches at code 16), and a current-controlled source reads the current in the output source. .noise on that reading gives the short-circuit noise current at the output node from 10 kHz to 10 GHz, one point a decade. A fit of S(f) = A + K/f must lie within 30% of every point, with A and K both positive. The default sparse solver is used, because KLU breaks .noise.

## Delay sensitivity

A charge q placed on a node during its edge moves its crossing by q/(C s), with C the node capacitance and s the slope at the crossing, and C s is the current I that charges the node at the crossing, read from the copy's operating point at the crossing. The bench stops when C = I/s falls outside 0.05 to 200 fF, because the copy would not match the edge. For each stage, over the 10 to 90% swing (t1 to t2):

| Part | Variance |
|---|---|
| Thermal | (1/2) integral of A dt / I^2 |
| Flicker | (integral of sqrt(K) dt / I)^2 ln(f2 / f1) |

The flicker current is taken as constant over one edge and as fully correlated over the swing, which is the larger case.

## Noise band

The line's delay noise is sampled once a period, by the edge that passes it. The thermal part of each edge is independent of the next, so its whole power counts, folded into 0 to 1.25 GHz. The flicker part is integrated from f1 = 100 kHz to f2 = 1/(2 pi (t2 - t1)), the rate at which a stage's own swing stops averaging it (tens of GHz), which again counts the part that folds. The loop tracks slow phase. It decides once every 24 reference cycles and moves one fine step a decision, so it follows delay wander only well below 17 MHz, and wander smaller than one fine step more slowly still. The band therefore starts far below the loop's decision rate, at 100 kHz, which leaves the flicker figure an upper bound. At every corner recorded flicker is under 4% of the rms total, so the choice of f1 moves rj_ps by under 0.1%.

## Checks of the method

Every stage on the path is measured directly, so the figure needs no scaling. The bench also prints `rj_scaled_ps`, in which coarse units 2 and 3 stand for every forward and return unit of their parity, times their count. It agrees with the direct figure within 0.2% in every recorded run (see Recorded runs, Jitter bench).

`studies/jitter_kicks.py` (`make jitter-kicks CORNER=ss`) checks the delay sensitivity against charge kicks. It runs the reference receiver and the div8 gate into a copy of the coarse line's input, at a 200 ps period, and places one kick of 0.05 fC on ck_path (the receiver's path output) or on gated (the gate output) in each of 34 edges, at 17 phases 3 ps apart from 24 ps before the node's crossing to 24 ps after it, with a clean edge every fourth. The kick moves a later crossing (gated for a kick on ck_path, the first forward NAND's output for a kick on gated) by the sensitivity times the kick, which gives the impulse sensitivity function. Held copies at the same 17 phases give the white and 1/f noise there, and so each stage's noise without the bench's window. Both estimates use the kick deck's own edges, whose gate output drives only a copy of the line's input, so they are compared with each other and not with the bench's run. The sensitivity from the kicks is a hump from about 9 ps before the crossing to 6 ps after it, lower and wider than the bench's flat 1/I over the swing, and the bench reads more than the kicks for both thermal and flicker noise at both stages, so its figure is conservative (see Recorded runs, Jitter bench).

## Failures

The bench exits non-zero, and prints no figure, on a simulation that does not finish, a missing waveform, a node with no edge after the one before it, measured edges that disagree, a fine code not loaded, a lock code that moves on each of three runs, a noise file that is missing or does not parse, a spectrum that is not white plus 1/f, or a node capacitance out of range.
