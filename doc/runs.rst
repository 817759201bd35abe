Recorded runs
=============

Each figure below names the command that made it and its run folder under build/runs (not committed). All
runs are schematic, with the estimated wire load of 0.15 fF on every net, one ngspice thread, and the
stepped or ramped supply of the deck version named. CPU times are user seconds of one core on a shared
machine with up to nine other simulations running, so they read high.

The sign-off benches and the decks and modules they use are in benches/. The scripts and decks that
only these recorded runs use are in studies/.

Line bench
----------

``python3 benches/line.py --corner C`` measures the path from the reference receiver input to the leaf
with one gated pulse a frame at 4.0 GHz, 14 code pairs after two warm-up frames.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss, wirescale 2
     - ff
     - Limit
   * - path_min_ps
     - 85.2
     - 122.6
     - 132.3
     - 63.3
     - under 200 at ss
   * - path_max_ps
     - 800.8
     - 1089
     - 1181
     - 607.9
     - under 1800 at ss
   * - span_ps
     - 715.6
     - 966
     - 1049
     - 544.6
     - at least 440 at ff
   * - coarse step, least to largest (ps)
     - 13.8 to 14.9
     - 17.3 to 20.8
     - 17.4 to 52.1
     - 10.6 to 11.3
     -
   * - fine step, mean (ps)
     - 1.54
     - 2.30
     - 3.66
     - 1.05
     -
   * - fine_cover_ratio
     - 3.17
     - 3.40
     - 2.17
     - 2.83
     - above 1.0
   * - rx, gate, coarse 0, fine 0, drv, tree (ps)
     - 14.6, 9.5, 10.8, 15.5, 16.5, 18.3
     - 20.0, 12.5, 14.9, 23.4, 24.0, 27.8
     - 22.5, 13.5, 16.0, 26.3, 25.8, 28.3
     - 11.0, 7.6, 8.4, 12.2, 11.9, 12.3
     - (R8)

The tt and ss columns come from build/runs/line_tr_tt2 and line_tr_ss (2 ps maximum step, supply stepped
at power-up). The ss column with doubled wire loads comes from line_ss_wire2 (supply ramped over 100 ps), and the
ff column from the sign-off run named in the README. With doubled wire loads at ss the step from coarse 1
to 2 read 52.1 ps against 17 to 20 ps elsewhere: the frame at coarse 2 was about 32 ps long, which points
to a coarse select that did not load in that frame. It is listed in signoff/pending. The tt run took about 28 minutes of
CPU time and the ss run under 31 minutes of wall time (R10).

Closed loop
-----------

``python3 benches/loop.py --corner tt`` runs the analog core on transistors with the controller in
d_cosim at 4.0 GHz, started in tracking from coarse 10 and fine 18, three fine steps long of lock, for 60 ns.

The lock flag rose at 39.1 ns and held for 3.5 decisions to the end. lock_error_ps, the mean of the
leaf less the reference at the receiver inputs over every feedback edge after the flag rose, was -0.31 ps,
with 3.1 ps peak to peak as the fine code dithered between 14 and 15 at coarse 10 (build/runs/loop_tt,
3,262 CPU seconds, 54 minutes, with other simulations running). The committed bench runs for 70 ns to
leave more held decisions. One feedback edge in each frame sits one fine step above its neighbours; this is
the edge that meets the frame's code load and is a small reference spur at the frame rate.

In the sign-off run of CI (70 ns, supply ramped) the same loop locked at 39.4 ns, held for 5.1 decisions,
and gave lock_error_ps = -0.30 ps with 3.1 ps peak to peak at coarse 10 and fine 15, in 55.5 minutes on one
core.

The closed loop on transistors takes over 30 CPU minutes a corner, so the plan's two-run form applies.
At tt its two parts were both run besides the full loop: the settling run on stand-ins fitted at tt (the
first row of the table below) and a short run on transistors alone started from the lock codes,
``python3 studies/lockstep.py --corner tt --lock 10,15`` (run folder lockstep_tt, 539 CPU seconds for
both cases, 24 reference cycles each). Started three fine steps long, every whole frame held 8 reference
cycles and the held sample read 0, a decision to shorten the path; started three fine steps short, the
frames held 8 cycles and the sample read 1, a decision to lengthen it. At ss and ff neither form is
built yet.

The loop was first closed on behavioural stand-ins (spice/behavioural.spice) fitted to the tt line run,
then the blocks were swapped to transistors one at a time (``python3 studies/swaps.py --fit FIGURES``,
run folders swap_tt_0 to swap_tt_6, 60 ns each, same preset):

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Lock flag (ns)
     - lock_error_ps
     - Peak to peak (ps)
     - Final codes
   * - none
     - 33.9
     - 0.29
     - 2.8
     - 10, 15
   * - rx
     - 27.6
     - 3.47
     - 5.7
     - 10, 17
   * - rx, drv
     - 51.9 (90 ns run)
     - 2.66
     - 3.4
     - 10, 24
   * - rx, drv, tree
     - 21.6
     - 1.48
     - 2.5
     - 10, 19
   * - rx, drv, tree, pd
     - 21.6
     - -0.06
     - 2.5
     - 10, 17
   * - rx, drv, tree, pd, div8
     - 21.1
     - 0.02
     - 1.6
     - 10, 19
   * - rx, drv, tree, pd, div8, fine
     - 21.1
     - -0.59
     - 2.7
     - 10, 17
   * - all (the loop bench)
     - 39.1
     - -0.31
     - 3.1
     - 10, 15

With rx alone on transistors the feedback receiver is driven by the tree stand-in's 4 ps edge while the
reference receiver sees the leaf buffer's edge, and the 3.5 ps error is that difference in edge rate, the
case of R7. It falls to 1.5 ps once the tree is on transistors. With the driver on transistors and the
tree still a stand-in, the driver sees no load, so the path is shorter than fitted and the loop walks six
fine steps further; at 60 ns the lock flag had held for only 1.4 decisions, so that case was run again for
90 ns.

Design-review runs
------------------

R2 and C2, code steps at tt with the real div8: ``python3 studies/codestep.py --corner tt --coarse 9,10
--only tracking`` and ``--only search`` (run folder codestep_tt, about 50 CPU minutes each). Tracking ran
fine steps and handovers in both directions at coarse 9 and 10 (fine 29 to 31 then coarse plus one with
fine 19, fine 1 and 0 then coarse minus one with fine 12), joined by jumps of 18 fine codes. The narrowest
pulse was 40.1% at the driver and 40.2% at the leaf, both on an 18-code setup jump; every legal tracking
step and handover stayed at 43% or more. Search ran trial codes 32, 16, 24, 20, 8, 12, 8, 12, 10, 11 and
fine trials, then 47 and 0: no frame had a second pulse, so the case of C2 (8 to 12 with the line idle) made
no runt. A lengthening jump from coarse 11 to 47 narrowed the frame's pulse to 86 ps (34.3%) at the leaf,
which misses the 40% row; the jump from 0 to 47 did not. That case is open (signoff/pending).

R7, receiver pair and detector offset: ``python3 studies/offset.py --corner tt --seeds 1,2`` and
``--seeds 3,4,5 --no-nominal`` (run folders r7, r7/b, about 4 CPU minutes a run). The skew at the receiver
inputs at which the decision turns, feedback less reference, is -0.13 ps nominal at tt, -0.13 ps at ss and
-0.39 ps at ff; over five seeds at tt the mean is -0.08 ps with a sigma of 0.46 ps (mean less and plus three
sigma -1.45 and +1.30 ps). The offset bench over 20 seeds at every corner is not built yet.

R9, duty of the coarse line at code 47 at 4.0 GHz over 10 seeds, lattice-only copy of the netlist with the
select logic fixed at code 47: 16-fin devices gave 51.3% mean, 1.6% three sigma at tt and 2.1% at ss; 4-fin
devices gave 3.7% and 5.1%, whose upper end falls outside 45 to 55%. The lattice uses 16 fins. The means
include the bench source's own 50.6 to 51.0%.

R11, gated search: ``python3 studies/search.py --corner ss`` and ``--corner ff``, at 250 ps and (five
targets) at 400 ps, with an ideal delay in the bench standing for the line. The held sample was 1 for every
path below one period and 0 above, at 0.5, 0.9, 0.97, 1.03, 1.1, 2, 4 and 7.5 periods and the shortest
reachable path (0.25 periods at ss, 0.16 at ff); search_wrong_samples was 0 at both corners. A path of
0.1 period cannot be reached, because the receiver, gate and bench bridges already take 61.5 ps at ss.

R12, divider clock stop: ``python3 -m itadel.spice studies/div8_stop.sp --corner ss`` (638 CPU seconds).
Stopped low for 5.0 us in cycle 5 and high for 5.0 us at edge 6 at 125 C: no crossing on ckdiv, upd,
strobe or gated during either stop, drift at most 2.6 mV, and each frame across a stop had 8 reference
edges with upd at edge 4, one gated pulse at edge 5 and strobe at edge 6.

R6 and R13, controller: ``python3 tb/run_logic.py``. The sweep of the target across one coarse interval in
50 steps at range ratios 1.5 and 2.0 made no restart; lock from reset took 349 reference cycles at 2.5 and
4.0 GHz with the tt and ss path tables, 397 with the ff table at 2.5 GHz, and at most 541 in the sweep at
ratio 1.5.

Frame with the launch at cycle 6
--------------------------------

These runs are of the frame in which upd (only with load high) loads at cycle 4, the gated pulse leaves at
cycle 6 and the detector keeps the sample of cycle 7 for the controller's read at cycle 8, with the
resized coarse select logic (doc/notes/coarse-select-chain.md). Runs marked "before the free load" were
made before even units past the turn were allowed to load whatever their forward input
(doc/notes/coarse-stale-select.md); every other run has both changes. CPU times are user seconds of one
core with about twelve other simulations on the machine.

Coarse select chain
~~~~~~~~~~~~~~~~~~~

``python3 -m itadel.spice studies/coarse_settle.sp --corner ss --param wirescale=2 --cells coarse --run
build/runs/settle_probe/sized`` (about 2 CPU minutes a run; the run folder orig held this deck on the
coarse netlist before resizing, with two more measures that named missing nodes): from upd's rise, sfo of unit 1 rose after 107 ps before and 78.5 ps after
the resizing, et after 198 and 162 ps, and sto fell after 237 and 189 ps, against upd falling after 249 ps
(doc/notes/coarse-select-chain.md). These runs were made before the free load past the turn.

Divider frame
~~~~~~~~~~~~~

``python3 studies/div8_frame.py --corner C --run build/runs/div8_frame_C`` runs div8 at 4.0 GHz with its
real loads: the reference through a leaf buffer, Rs and the rx cell, gated into copies of unit 0's forward
and turn NANDs and its enable gate, upd into a copy of the coarse upd buffers with the gate load of 24
pairs and the fine enable, strobe into the pd cell whose data follows load, and ckdiv into the controller
stand-in (two flip-flops and an inverter). load toggles every frame and search every fourth frame. Edges
are counted from the reference edge that raises ckdiv, at div8's clock input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - upd with load high, rise to fall (edges)
     - 4.18 to 5.18
     - 4.25 to 5.25
     - 4.13 to 5.13
   * - upd with load low
     - none
     - none
     - none
   * - gated pulse in search, rise to fall (edges)
     - 6.04 to 7.20
     - 6.05 to 7.28
     - 6.03 to 7.15
   * - strobe rise (edges)
     - 7.16
     - 7.22
     - 7.12
   * - q changes (edges)
     - 7.60
     - 7.64
     - 7.58
   * - q settled before the ckdiv rise of cycle 8, least (ps)
     - 140.3
     - 146.6
     - 136.5
   * - ckdiv rise after its reference edge (ps)
     - 42.0
     - 58.5
     - 31.1
   * - frames judged, steady cases, faults
     - 9, 4, 0
     - 9, 4, 0
     - 9, 4, 0
   * - CPU seconds
     - 159
     - 156
     - 136

Every steady frame in tracking passed eight pulses. In the first frame of each mode the gate still follows
the old mode at edge 1 (a whole tracking pulse at edge 1 in the first search frame, no pulse at edge 1 in
the first tracking frame), because div8 takes search in at edge 1; that pulse is half a period wide and
leaves the line long before the sample at edge 7. The margin of q is measured at the 50% points of q and
ckdiv and does not include the controller's setup time. A first run at ss (div8_frame_ss_first, 109 s)
toggled search every second frame, so each frame with load high was a mode change; the deck now uses a
four-frame search period.

Coarse selects in search jumps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/select_settle.py --corner ss --wirescale 2 --run build/runs/settle_ss_w2`` runs the line
bench's deck at 4.0 GHz with the code sequence 11, 11, 11, 47, 0, 32, 6, 32, 1, 2 (fine 16, search) and
checks every unit's forward and turn selects against the code when the gated pulse first reaches that
unit's forward input (units past the turn when it reaches the turn unit).

.. list-table::
   :header-rows: 1

   * - Jump
     - Path (ps)
     - Wrong units
     - Least margin (ps)
     - Selects settled after upd (ps)
   * - 11 to 47
     - 1125.7
     - none
     - 352.4
     - 192.3
   * - 47 to 0
     - 187.5
     - none
     - 303.4
     - 134.3
   * - 0 to 32
     - 825.8
     - none
     - 258.5
     - 188.5
   * - 32 to 6
     - 307.1
     - none
     - 359.7
     - 134.1
   * - 6 to 32
     - 826.1
     - none
     - 314.9
     - 188.4
   * - 32 to 1
     - 207.4
     - none
     - 312.6
     - 134.2
   * - 1 to 2
     - 227.2
     - none
     - 255.5
     - 191.4

upd rose 437.7 ps before each launch. Every frame had one leaf pulse, the narrowest 126.1% of the period,
so there was no runt (974 CPU seconds). The step from 1 to 2 is 19.8 ps. The same sequence before the free
load (settle_ss_w2_sized, 1,027 CPU seconds) failed the jump from 11 to 47: unit 11's turn select stayed
high, the frame measured 408.6 ps, the path of code 11, and 18 even units past the turn held stale selects
from power-up; every other jump matched, with a least margin of 255.8 ps.

The same sequence at tt (``--corner tt --run build/runs/settle_tt``, 807 CPU seconds) had no wrong select,
a least margin of 352.5 ps, selects settled at most 119.5 ps after upd (465.2 ps before the launch), and
the narrowest pulse 114.9% of the period; the jump from 11 to 47 measured 778.9 ps. ff was not run.

Line bench
~~~~~~~~~~

``python3 benches/line.py --corner ss --wirescale 2 --run build/runs/line_ss_w2``, before the free load
(1,599 CPU seconds): path_min_ps 129.7, path_max_ps 1183, span_ps 1053, coarse steps 18.28 to 20.72 ps
(mean 20.0), fine step 3.67 ps, fine_cover_ratio 5.48; rx, gate, coarse 0, fine 0, drv and tree 22.5,
13.5, 15.7, 24.0, 25.8 and 28.3 ps. The 52 ps step from coarse 1 to 2 is gone. With the free load as well
(``--run build/runs/line_ss_w2_final``, 1,277 CPU seconds) the figures were the same to the last digit
shown except the coarse steps, 19.66 to 20.81 ps, and fine_cover_ratio 5.46.

Divider clock stop
~~~~~~~~~~~~~~~~~~

``python3 -m itadel.spice studies/div8_stop.sp --corner ss --run build/runs/div8_stop_ss`` (445 CPU
seconds, search and load held high, 125 C): stopped low for 5.0 us in cycle 5 and high for 5.0 us at edge
6, there was no crossing on ckdiv, upd, strobe or gated during either stop. The drift was at most 2.8 mV on
ckdiv, upd and strobe and 7.1 mV on gated, which the high stop now catches while the launched pulse is held
high. Each frame across a stop had 8 reference edges, upd at edge 4, one gated pulse at edge 6 and strobe at
edge 7.

Gated search with the path
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/search.py --corner ss --run build/runs/r11_frame6 --targets 0.5,0.97,1.03,2,7.5``
(about 256 CPU seconds for six runs, an ideal delay in the bench standing for line, driver and tree): with
the pulse launched at edge 6 and q now read at the ckdiv rise that ends the frame, the held sample was 1 at
0.5 and 0.97 periods and 0 at 1.03, 2 and 7.5 periods, and search_wrong_samples was 0. The fixed part of
the path (receiver, gate and bench bridges) was 61.5 ps. The other targets of the default list (0.1, 0.9,
1.1 and 4 periods) were not run.

``python3 benches/line.py --corner tt --run build/runs/line_tt`` (1,393 CPU seconds): path_min_ps 84.9,
path_max_ps 803.3, span_ps 718.4, coarse steps 13.84 to 15.11 ps, fine step 1.54 ps, fine_cover_ratio
3.15; rx, gate, coarse 0, fine 0, drv and tree 14.6, 9.5, 10.9, 15.0, 16.6 and 18.3 ps. The line bench
was not run at ff or at ss with wirescale 1 with these changes, so the span at ff (last 544.6 ps) is not
measured again. The ss run with doubled wire loads bounds the ss path rows (129.7 and 1183 ps against 200
and 1800).

Phase of upd at the turn unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/select_settle.py --corner C --tracking --codes N [--period 400e-12] --run
build/runs/upd_phase_C_F`` runs the line bench's deck in tracking at code (N, 16) for three frames and
measures, in the last whole frame, the time from the reference edge at the turn unit's forward input (a
falling fo at odd units) to the rise of upd at the coarse line's pin and of the turn unit's own latch
enable (ene at even units, the forward enable ef at odd units), and the distance from each to the nearest
edge of either sign at that input.

.. list-table::
   :header-rows: 1

   * - Corner, rate, code
     - upd after the edge (ps)
     - nearest edge to upd (ps)
     - enable after the edge (ps)
     - nearest edge to the enable (ps)
     - CPU seconds
   * - ss, 4.0 GHz, 5
     - 5.4
     - 5.4
     - 53.7
     - 53.7
     - 280
   * - ss, 2.5 GHz, 13
     - 334.0
     - 66.0
     - 384.2
     - 15.7
     - 451
   * - tt, 4.0 GHz, 10
     - 219.5
     - 30.5
     - 241.7
     - 8.3
     - 297
   * - tt, 2.5 GHz, 20
     - 303.3
     - 97.1
     - 325.6
     - 74.8
     - 434

Taking the design review's band of 23 ps on either side of an edge (R31, not measured here), the enable is
clear at ss and 4.0 GHz and at tt and 2.5 GHz but not at ss and 2.5 GHz or at tt and 4.0 GHz
(doc/notes/upd-phase-band.md). No handover was simulated at these phases.

Code-step bench
---------------

``python3 studies/codestep.py --corner C`` (or ``make codestep CORNER=C``) runs benches/line.sp at 4.0 GHz
with the real div8, line, driver and tree, one code word a frame, in three parts, each in its own folder
under build/runs/codestep_C. Every part begins with two search frames, whose gated pulse gives the delay
from the reference to the driver output and to the leaf. The tracking part and the walk add one tracking
frame at their first code. The frames, the gated pulse and the edges are found from the waveforms
(frames start at the rising edges of ckdiv), so the bench does not depend on the cycles of upd, the gated
pulse or the strobe.

.. list-table::
   :header-rows: 1

   * - Part
     - Mode
     - Codes
   * - tracking
     - tracking
     - At each lock coarse code c: fine steps up to 31, the up-handover to (c+1, 32 - R), a step on and
       back, fine steps down to 0, the down-handover to (c, R - 1), a step on and back, then the same again
       (``--rounds``). ``--stride N`` takes the fine walks between handovers N codes a frame, ending with
       single steps.
   * - search
     - search
     - Trial codes of a coarse and a fine search, 47 and 0, then the jumps 11 to 47, 0 to 32, 6 to 32 and
       47 to 0.
   * - walk
     - tracking
     - A fine step up and back, then a code override walk (``--walk``, default (10,16) to (20,5)) that
       moves coarse by one and fine by at most 4 a frame.

The lock coarse codes are those whose path at fine 16, from the recorded path at minimum code and mean
coarse step of the line bench, is nearest 400 ps and 250 ps: 20 and 10 at tt, 13 and 5 at ss, 29 and 16 at
ff. R, the step ratio the handovers use, defaults to the recorded mean coarse step over the fine step,
rounded: 9 at tt, 8 at ss, 10 at ff. ``--coarse`` and ``--ratio`` set them instead, and the run measures
its own fine step and ratio.

Every rising and falling edge at the driver output and the leaf is paired with the reference edge of the
same polarity at the receiver input whose delay is nearest that of the edge before, starting from the
warm-up gated pulse, so paths longer than a period are followed. An edge belongs to the frame of its
reference edge, and a frame's steady delay is the delay of its last edge of that polarity.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - driver_min_pulse_pct, leaf_min_pulse_pct
     - Narrowest high or low pulse in the judged frames, % of the period (high pulses only in search)
   * - driver_extra_pulses, driver_missing_pulses, and the same at the leaf
     - In tracking, edges paired with a reference edge that already has one, and reference edges left
       without one. In search, pulses beyond one, or none, between one gated pulse and the next.
   * - gated_extra_pulses
     - Gated pulses beyond one in a search frame
   * - fine_step_ps
     - Mean change of the leaf's steady rising delay over the single fine steps
   * - coarse_step_ps, step_ratio
     - Mean coarse step over the frames whose coarse code changes by one, with their fine change taken
       out at fine_step_ps, and that step over fine_step_ps
   * - leaf_rise_excess_ps, leaf_fall_excess_ps, leaf_excess_fine
     - Largest distance by which one leaf edge moved from the edge of the same polarity before it beyond
       the span from zero to its frame's net change (the frame's steady delay less the last frame's); the
       last figure is the larger of the two in fine steps
   * - leaf_handover_move_fine
     - Largest move of one leaf edge in a handover frame, in fine steps
   * - jump_A_B_min_pulse_pct
     - Narrowest pulse at the driver or leaf in the search frame that jumps from coarse A to B
   * - min_pulse_pct, edge_excess_fine
     - Worst of every part, printed only when all three run; min_pulse_pct reads 0 when any pulse is extra
       or missing

Design review R15 asks for min_pulse_pct at least 40% and leaf_handover_move_fine at most 2. A handover
whose two parts land on different edges moves one edge by about a coarse step, which reads as a
leaf_excess_fine near R - 1. Each part also writes its per-edge delays (edges_leaf_rise.txt and
edges_leaf_fall.txt) or its per-frame paths and pulses (search_pulses.txt) into its folder. ``--only``
takes a comma-separated list of parts, so that a recorded run can be split over cores, and ``--reread``
measures the waveforms of an earlier run of the same code words again without simulating.

Code-step runs at tt
~~~~~~~~~~~~~~~~~~~~

The first runs of the bench used the circuits of commit 17d0580 at tt (the divider launching at cycle 5,
the first-cut coarse selects and the first-cut fine line), with handovers at the ends of the fine range,
the tracking fine walks at four codes a frame and one round of handovers to keep them short. Each part ran as its own process (run folder
build/runs/codestep_tt):

.. code-block:: sh

   python3 studies/codestep.py --corner tt --coarse 10 --stride 4 --rounds 1 --only tracking --run build/runs/codestep_tt
   python3 studies/codestep.py --corner tt --coarse 10 --stride 4 --rounds 1 --only search --run build/runs/codestep_tt

The tracking run (folder tracking_10, 20 frames) took 36.9 CPU minutes and the search run (folder search,
27 frames) 42.2 CPU minutes, with a load average of about 13 on the 8 cores. The tracking figures
below are from ``--reread`` of the same waveforms, with the per-polarity figures that were added while the
run was going. Both exited 0.

.. list-table::
   :header-rows: 1

   * - Figure (tracking at coarse 10, R = 9)
     - Value
     - Limit
   * - fine_step_ps
     - 1.486
     -
   * - coarse_step_ps, step_ratio
     - 14.20, 9.56
     -
   * - driver_min_pulse_pct, leaf_min_pulse_pct
     - 45.15, 45.26
     - at least 40
   * - driver and leaf extra and missing pulses
     - 0
     - 0
   * - leaf_rise_excess_ps, leaf_fall_excess_ps
     - 13.73, 11.87
     -
   * - leaf_excess_fine
     - 9.24
     -
   * - leaf_handover_move_fine
     - 10.4
     - at most 2 (R15)

The handover figures fail. Both handovers split over two edges. In the up-handover, (10,31) to (11,23), the
rising edge launched at the fourth reference edge after the frame's ckdiv edge moved by -10.9 ps (the fine
change alone) and the next one by +14.0 ps (the coarse step). In the down-handover, (11,0) to (10,8), the
same edge moved by +13.7 ps and the next by -15.5 ps. The falling edges did the same. This is the split of
R15. The narrowest pulse, a low pulse of 45.3% at the leaf, lies at the down-handover. The run also shows a
spur in every frame, including the frames after the sequence in which the code is held. The rising edge
launched at the fourth reference edge arrives 1.8 ps late, and the two edges after it recover by 1.1 and 0.6
ps. It adds about 1.2 fine steps to the excess of any frame, so a leaf_excess_fine under about 1.5 is at the
level of this spur.

.. list-table::
   :header-rows: 1

   * - Figure (search)
     - Value
   * - driver_min_pulse_pct, leaf_min_pulse_pct
     - 34.4, 34.3
   * - jump_11_47_min_pulse_pct
     - 34.3
   * - jump_0_32_min_pulse_pct, jump_6_32_min_pulse_pct, jump_47_0_min_pulse_pct
     - 115.7, 115.6, 114.4
   * - gated, driver and leaf extra and missing pulses
     - 0

Every gated pulse made exactly one pulse at the driver and the leaf, about 115% of the period wide. The
one runt came at the jump from (11,11) to (47,31) at the end of the fine search, 34.3% at the leaf, which
repeats the case of R17. The jump from (11,16) to (47,16) gave 115.7%, and the jumps from (0,0) and (0,16)
to coarse 47 or 32 gave no runt. The jump figure above is from ``--reread``; the first pass printed 115.7%
because it kept only the last of the two jumps from 11 to 47.

The override walk ran as a third process, ``python3 studies/codestep.py --corner tt --only walk --run
build/runs/codestep_tt`` (folder walk, 15 frames from (10,16) to (20,5) with the default walk, 23.7 CPU
minutes, exit 0).

.. list-table::
   :header-rows: 1

   * - Figure (walk)
     - Value
   * - fine_step_ps, coarse_step_ps, step_ratio
     - 1.599, 14.29, 8.94
   * - driver_min_pulse_pct, leaf_min_pulse_pct
     - 44.80, 44.91
   * - driver and leaf extra and missing pulses
     - 0
   * - leaf_rise_excess_ps, leaf_fall_excess_ps
     - 14.97, 14.45
   * - leaf_excess_fine
     - 9.37

The walk keeps every pulse above 40%, but its code changes also land on two edges. In the three frames that
move coarse up by one and fine down by 4, the fine change reached the edge launched at the fourth reference
edge and the coarse step the edge after it. In the frames that move coarse alone, the coarse step reached
either of the two edges, and at some of them one edge carried two coarse steps and the next came back by
one: the rising edge at the step from 19 to 20 (+29.0 ps, then -14.3 ps), and the falling edge at every
step to an even code from 12 to 20 (+28 ps, then -14.3 ps).

The handovers at the lock code for 2.5 GHz ran last, still at 4.0 GHz, with ``python3 studies/codestep.py
--corner tt --coarse 20 --stride 4 --rounds 1 --only tracking --run build/runs/codestep_tt`` (folder
tracking_20, 20 frames, 31.6 CPU minutes, exit 0). The path there is about 1.7 periods.

.. list-table::
   :header-rows: 1

   * - Figure (tracking at coarse 20, R = 9)
     - Value
     - Limit
   * - fine_step_ps
     - 1.496
     -
   * - coarse_step_ps, step_ratio
     - 14.33, 9.58
     -
   * - driver_min_pulse_pct, leaf_min_pulse_pct
     - 48.46, 48.49
     - at least 40
   * - driver and leaf extra and missing pulses
     - 0
     - 0
   * - leaf_rise_excess_ps, leaf_fall_excess_ps
     - 2.23, 0.92
     -
   * - leaf_excess_fine
     - 1.49
     -
   * - leaf_handover_move_fine
     - 2.58
     - at most 2 (R15)

At coarse 20 neither handover split. The up-handover changed the steady rising delay by +2.3 ps and the
down-handover by -2.5 ps, and no edge moved further than the net change and the frame spur together. The largest
move in a handover frame, 3.9 ps on the rising edge of the up-handover, is the net change plus the 1.8 ps
spur on the same edge, which puts leaf_handover_move_fine over its limit of 2 although the handover itself
moved the edge by about 1.5 fine steps. At ss, at ff and with doubled wire loads, and with the loop's own
single-step sequence (``--stride 1 --rounds 2``), the bench has not been run yet.

Fine line
---------

The fine line of fine-load-on-edge.md: two inverters of 17 and 18 fins, 31 units of a 4+4-fin
transmission gate and 14-fin n and p gate capacitors, and the register loaded on the fall of the line's own
output or, with no edge while upd is high, on the fall of upd. Both benches drive the line from a copy of the
coarse line's output NAND2 (16+16 fins) through 200 ohm and 2 fF, load it with drv and tree, and drive f0 to
f4 and upd through 200 ohm, 2 fF and a 2+2-fin buffer. Each run folder is build/runs/NAME, and CPU times
are ngspice's user seconds on the shared machine.

``python3 studies/fine_load.py --corner C --frequency F [--wirescale 2] [--temp -40]`` runs two frames
at code 0, then 24 tracking frames that each change the code (0 to 31, 31 to 0, 15 to 16, 16 to 15, single
steps at 0, 1, 2, 3, 4, 7, 8, 16, 17, 30 and 31), with upd one period wide from cycle 4 plus an offset
stepped across the whole period in 24 steps, then six search frames (one pulse launched at cycle 6, 1.25
periods wide) with the offset stepped across half a period. A frame counts as a missed load when an edge
matches neither code's settled delay, goes back to the old code, or the frame ends without the new code.
An edge matches a code within the larger of 0.4 ps and 0.3 of the mean step, widened to 2% of the delay
towards the other code and 8% away from it for the settling history described below.
sel4 margin is the least time from the end of a swing of sel4 (10 to 90%) to the next edge at the line's
input. The narrowest pulse at out over all tracking frames comes from the 0 to 31 and 31 to 0 changes, which
move one edge by the whole range; the single-step column takes only the frames that change by one code.

.. list-table::
   :header-rows: 1

   * - Run
     - Folder
     - CPU (s)
     - Missed loads
     - Extra edges
     - sel4 margin (ps)
     - Narrowest pulse (%)
     - Narrowest, single steps (%)
   * - ss, 4.0 GHz
     - ``fine_load_ss_4g``
     - 193
     - 0
     - 0
     - 14.1
     - 26.6
     - 47.5
   * - ss, 3.2 GHz
     - ``fine_load_ss_3.2g``
     - 202
     - 0
     - 0
     - 44.1
     - 30.9
     - 48.0
   * - ss, 2.5 GHz
     - ``fine_load_ss_2.5g``
     - 260
     - 0
     - 0
     - 87.5
     - 34.9
     - 48.5
   * - ss at -40 C, 4.0 GHz
     - ``fine_load_ss_4g_-40c``
     - 340
     - 0
     - 0
     - 33.9
     - 31.2
     - 48.1
   * - ss at -40 C, 3.2 GHz
     - ``fine_load_ss_3.2g_-40c``
     - 396
     - 0
     - 0
     - 64.8
     - 34.8
     - 48.5
   * - ss at -40 C, 2.5 GHz
     - ``fine_load_ss_2.5g_-40c``
     - 496
     - 0
     - 0
     - 108.5
     - 38.1
     - 48.8
   * - ss, wirescale 2, 4.0 GHz
     - ``fine_load_ss_4g_wire2``
     - 178
     - 0
     - 0
     - 5.1
     - 24.5
     - 47.4
   * - ss, wirescale 2, 3.2 GHz
     - ``fine_load_ss_3.2g_wire2``
     - 212
     - 0
     - 0
     - 34.0
     - 29.0
     - 47.9
   * - ss, wirescale 2, 2.5 GHz
     - ``fine_load_ss_2.5g_wire2``
     - 273
     - 0
     - 0
     - 77.2
     - 33.4
     - 48.4
   * - tt, 4.0 GHz
     - fine_load_tt_4g
     - 174
     - 0
     - 0
     - 42.4
     - 33.0
     - 48.5
   * - ff, 4.0 GHz
     - fine_load_ff_4g
     - 302
     - 0
     - 0
     - 60.9
     - 36.9
     - 48.9

No run missed a load or made a runt. The figures above are from the rule now in studies/fine_load.py, applied
again to each run's waveforms with ``--reuse``. The first judgement of ss with doubled wire at 4.0 GHz
allowed an edge 5% of its delay beyond its code and 0.55 ps short of it, and flagged five frames: the first
rising edge after 0 to 31 (and 0 to 30) came 6.8% beyond the settled delay of 31, the falling edge after it
0.6 ps short, and two search pulses 6.4% beyond and 0.58 ps short. These are the settling history of the line
at 4.0 GHz, not a split load. The same run puts every swing of sel4 5.1 ps or more ahead of the next input
edge, and the search pulses, which follow a load made a period earlier on an idle line, show the same
offsets. The rule now allows 8% beyond and 2% short. At 3.2 and 2.5 GHz the margin is 34 ps or more.

The narrowest pulses at 24.5 to 38% all come from the changes between 0 and 31, which move one edge by the
whole range in one step. Single steps keep 47.4% or more at every corner and rate.

``python3 studies/fine_step.py --corner C [--wirescale 1,2]`` steps the code from 0 to 31 at 4.0 GHz in
tracking, one code per six-cycle frame, and takes each code's settled delay from the frame's last cycle.
At 4.0 GHz the line's nodes do not settle fully between edges, so these ranges read up to 7% below the
range of a pulse from an idle line. The line bench measures its coarse steps from an idle line, so the last
two columns compare the idle range from the search frames of studies/fine_load.py (same corner, 4.0 GHz)
with the recorded least and largest coarse steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Folder
     - CPU (s)
     - Range, rise / fall (ps)
     - Rising step, least to largest (ps)
     - Code 0, rise (ps)
     - Idle range (ps)
     - Idle range over least / largest coarse step
   * - tt
     - fine_step_tt_wire1
     - 151
     - 41.38 / 39.67
     - 0.73 to 1.61
     - 9.46
     - 41.53
     - 3.01 / 2.79
   * - ss
     - fine_step_ss_wire1
     - 153
     - 52.97 / 54.24
     - 1.02 to 1.98
     - 12.85
     - 55.12
     - 3.19 / 2.65
   * - ss, wirescale 2
     - fine_step_ss_wire2
     - 142
     - 56.83 / 59.03
     - 1.14 to 2.18
     - 13.52
     - 61.29
     - 3.52 / not known
   * - ff
     - fine_step_ff_wire1
     - 276
     - 33.20 / 30.71
     - 0.54 to 1.33
     - 6.96
     - 33.22
     - 3.13 / 2.94

Every step is positive, so the line is monotonic at every corner; the falling steps run from 0.35 ps (ff)
to 2.69 ps (ss with doubled wire). The rising and falling ranges agree within 8.1% (ff), 4.3% (tt),
2.4% (ss) and 3.7% (ss with doubled wire). With doubled wire loads at ss the mean step rises from 1.709 to 1.833 ps, by 7.3% (step_ratio_wire2 = 1.073), and the
idle range by 11.2%. The range lies between 2.4 and 3.5 coarse steps at tt, ss and ff. At ss with doubled
wire loads it is 3.52 least steps against 3.5, a miss of 0.4 ps; the largest coarse step there is not known,
since the recorded 52.1 ps came from a select that did not load. One more fin in each line inverter is the
adopted sizing below. The fine line at code 0 takes 12.9 ps rising at ss
(13.5 ps with doubled wire), against 23.4 ps before and a budget of 35 ps, so the path at minimum code should
fall by about 10 ps; the line bench has not been run with the new cell.

``python3 studies/fine_mismatch.py --corner ss`` runs five copies of the line at code 31 and 4.0 GHz, each
loaded by drv and tree, one nominal and four with one line inverter device's threshold one sigma high (20 mV
over the square root of its fins), and gives the change of the high time at the fine output.

.. list-table::
   :header-rows: 1

   * - Line
     - Nline1n (ps)
     - Nline1p (ps)
     - Nline2n (ps)
     - Nline2p (ps)
     - Three-sigma duty (%)
     - CPU (s)
   * - first cut, 14+14 and 14+14 fins, 2+2-fin switch
     - 0.80
     - -1.30
     - -1.60
     - 1.27
     - 3.06
     - 62
   * - 17+18 and 18+17 fins, 4+4-fin switch
     - 0.64
     - -0.82
     - -0.94
     - 0.92
     - 2.01
     - 58

Both runs used build/runs/fine_mismatch_ss_4g, and each later run overwrote it. The 17 and 18-fin line adds
2.0% to the three-sigma duty at code (47,31) at ss. Added in quadrature to the lattice's 2%, with 1% for the
receiver and gate and 1.5% systematic, the estimate is 5.3% against 5%; the duty bench of the whole chain
is not built.

Earlier cuts of the fine line, each recorded in doc/notes/fine-load-on-edge.md:

- First cut (14-fin inverters, 2+2-fin switch, rvt load path, six-inverter upd chain), ``python3
  studies/fine_load.py --corner tt --frequency 4`` (fine_load_tt_4g_first, 226 CPU s): rising steps of
  0.40 to 0.64 ps at codes 0 to 4 against about 1.65 ps at codes 16 to 31, and every search frame kept code 31, because the
  search load pulse was too short to write the register.
- 4+4-fin switch with 16 and 18-fin inverters, ``python3 studies/fine_step.py --corner tt``
  (fine_step_tt_wire1 of that netlist, kept as fine_step_tt_wire1_second, 158 CPU s): range 44.2 ps rising
  and 39.7 ps falling, the rising range 11.5% long.
- 17 and 18-fin inverters with the load path on rvt, ``python3 studies/fine_load.py --corner ss
  --frequency 4`` (``fine_load_ss_4g_rvtload``, 172 CPU s): after a change from 31 to 0, sel4 was still falling
  when the next edge entered, and that edge came 0.9 ps late. With search frames swept across the whole
  period, a search pulse whose upd fell 0.83 period after cycle 5 took 35.6 ps against 38.6 ps for its code,
  the reason the search frames now sweep half a period.
- A deck of four frames at tt on the netlist with the eight-inverter chain (build/runs/smoke_tt) showed the
  search load writing codes 31, 0, 16 and 15 into an idle line. Short decks at ss (smoke2_ss, about 30 CPU s
  each, overwritten by each netlist) timed the load path: on the present netlist, 15 ps from the fall of out
  to load and 37 ps to sel4, 18 ps before the next rise of in at 4.0 GHz after code 31.

Not run: the line bench and the code-step bench with the new cell, tt and ff at 2.5 and 3.2 GHz, and the
change from tracking to search while an edge is in the fine line.

Adopted sizing
~~~~~~~~~~~~~~

The ranges above put ss with doubled wire loads at 3.52 least coarse steps, so every line inverter got one
more fin (18 and 19 fins, the committed cell), and the runs were made again on it, in the run folders named
below (the same commands with ``--run``; the two ss runs at 4.0 GHz are ``fine_load_ss_4g_wider`` and
``fine_load_ss_4g_wire2_wider``). The step runs of the adopted cell are in fine_step_C_wireS, and those of the
17 and 18-fin cell were renamed fine_step_C_wireS_17.

.. list-table::
   :header-rows: 1

   * - Run
     - Folder
     - CPU (s)
     - Missed loads
     - Extra edges
     - sel4 margin (ps)
     - Narrowest pulse (%)
     - Narrowest, single steps (%)
   * - ss, 4.0 GHz
     - ``fine_load_ss_4g_wider``
     - 162
     - 0
     - 0
     - 17.4
     - 27.7
     - 47.5
   * - ss, 3.2 GHz
     - ``fine_load_ss_3.2g_b``
     - 197
     - 0
     - 0
     - 47.7
     - 31.8
     - 48.0
   * - ss, 2.5 GHz
     - ``fine_load_ss_2.5g_b``
     - 229
     - 0
     - 0
     - 91.2
     - 35.7
     - 48.5
   * - ss at -40 C, 4.0 GHz
     - ``fine_load_ss_4g_-40c_b``
     - 297
     - 0
     - 0
     - 36.7
     - 32.1
     - 48.1
   * - ss at -40 C, 3.2 GHz
     - ``fine_load_ss_3.2g_-40c_b``
     - 361
     - 0
     - 0
     - 67.7
     - 35.6
     - 48.5
   * - ss at -40 C, 2.5 GHz
     - ``fine_load_ss_2.5g_-40c_b``
     - 405
     - 0
     - 0
     - 111.4
     - 38.8
     - 48.8
   * - ss, wirescale 2, 4.0 GHz
     - ``fine_load_ss_4g_wire2_wider``
     - 161
     - 0
     - 0
     - 8.4
     - 25.7
     - 47.4
   * - ss, wirescale 2, 3.2 GHz
     - ``fine_load_ss_3.2g_wire2_b``
     - 194
     - 0
     - 0
     - 37.9
     - 30.1
     - 47.9
   * - ss, wirescale 2, 2.5 GHz
     - ``fine_load_ss_2.5g_wire2_b``
     - 220
     - 0
     - 0
     - 81.3
     - 34.3
     - 48.4
   * - tt, 4.0 GHz
     - fine_load_tt_4g_b
     - 165
     - 0
     - 0
     - 45.2
     - 33.9
     - 48.5
   * - ff, 4.0 GHz
     - fine_load_ff_4g_b
     - 284
     - 0
     - 0
     - 62.9
     - 37.6
     - 48.9

.. list-table::
   :header-rows: 1

   * - Corner
     - Folder
     - CPU (s)
     - Range, rise / fall (ps)
     - Rising step, least to largest (ps)
     - Code 0, rise (ps)
     - Idle range (ps)
     - Idle range over least / largest coarse step
   * - tt
     - fine_step_tt_wire1
     - 135
     - 38.88 / 37.39
     - 0.69 to 1.52
     - 9.30
     - 38.98
     - 2.82 / 2.62
   * - ss
     - fine_step_ss_wire1
     - 145
     - 50.18 / 51.39
     - 0.95 to 1.87
     - 12.64
     - 51.75
     - 2.99 / 2.49
   * - ss, wirescale 2
     - fine_step_ss_wire2
     - 131
     - 54.25 / 56.08
     - 1.04 to 2.06
     - 13.27
     - 57.54
     - 3.31 / not known
   * - ff
     - fine_step_ff_wire1
     - 244
     - 31.20 / 28.93
     - 0.49 to 1.25
     - 6.84
     - 31.20
     - 2.94 / 2.76

``python3 studies/fine_mismatch.py --corner ss`` on the adopted cell (fine_mismatch_ss_4g, 53 CPU s): one-sigma
changes of the high time of 0.57, -0.72, -0.85 and 0.82 ps for Nline1n, Nline1p, Nline2n and Nline2p,
1.79% of three-sigma duty at code 31, ss and 4.0 GHz.

On the adopted cell no run missed a load or made a runt, and every swing of sel4 ended 8.4 ps or more ahead
of the next input edge (ss with doubled wire at 4.0 GHz). The range of a pulse from an idle line lies between
2.49 and 3.31 coarse steps at every corner, doubled wire included, the mean step moves by 8.1% with doubled
wire (step_ratio_wire2 = 1.081), every step is positive, and the rising and falling ranges agree within 7.8%
(ff). The fine line at code 0 takes 12.6 ps rising at ss. The line bench, the code-step bench and the tt and
ff corners at 2.5 and 3.2 GHz have not been run with it.

Code-to-delay tables
--------------------

``python3 studies/table.py --corner C --part low|high [--wirescale 2] --run build/runs/table_C_PART``
measures the path from the reference receiver input to the leaf with one gated pulse a frame at 4.0 GHz,
for every coarse code at fine 0 and for fine 0, 8, 16, 24 and 31 at coarse 24, in two halves that share
coarse 24. The tt and ss tables ran on the circuits of commit 17d0580 (divider launching at cycle 5,
first-cut coarse selects and fine line), one core each with up to fourteen other simulations on the
machine: tt 2,285 and 2,570 CPU seconds, ss 2,272 and 2,553. The halves agreed at coarse 24 within
0.07 ps. Coarse steps alternate between even and odd units: from an even code the step averages 14.6 ps at tt and
19.3 ps at ss, from an odd code 13.8 and 18.7 ps, with the least and largest steps 13.2 and 14.8 ps at tt and
17.2 and 20.8 ps at ss. The raw lines are in tests/cases/path_tables with the run named in each file.

The ss table with doubled wire loads of the same commit (2,226 and 2,497 CPU seconds) read path(2,0) at
204.5 ps and path(3,0) at 192.4 ps, the missed coarse load that the resized selects removed, so it is not
used. Its run on the present circuits (table_ss_w2_new_low and _high) and the ff runs of commit 17d0580
were stopped unfinished, after about 21 and 35 CPU minutes, to free the cores for the transistor loop and
the line bench, so the logic bench's ff and ss_w2 coarse tables remain stand-ins (signoff/pending).

The per-code delays of the fine line come from its own bench (``python3 studies/fine_step.py --corner C
--wirescale 1,2``, doc/runs.rst "Fine line", cell of commit ab44971) and are in
tests/cases/path_tables/fine_C.out. The logic bench adds them to the coarse tables, so its fine steps grow
along the code as the adopted fine line's do.

Controller
----------

``python3 tb/run_logic.py`` (build/rtl/logic, about 25 CPU seconds) on rtl/itadel_ctrl.sv as committed with
this record: failed_checks 0, listed_misses 1, scenarios_run 50, reset_unknown_bits 0. The listed miss
(tb/known_misses.txt) is the calibrated ratio at tt and 4.0 GHz, 12 against the 10.97 fine codes that the
table's coarse step spans at coarse 10/11, 1.03 off against a limit of one. The ff coarse table and, until
it is measured, the ss table with doubled wire loads are stand-ins built from the recorded line figures.

.. list-table::
   :header-rows: 1

   * - Table
     - Lock, 2.5 GHz (cycles)
     - Lock, 4.0 GHz (cycles)
     - Worst error after a handover (ps)
     - Two fine steps (ps)
   * - tt
     - 444
     - 470
     - 2.26
     - 2.51
   * - ss
     - 467
     - 446
     - 3.14
     - 3.24
   * - ff (stand-in coarse table)
     - 449
     - 446
     - 1.95
     - 2.01
   * - ss_w2 (stand-in coarse table)
     - 448
     - 494
     - 1.84
     - 3.50

Before the handovers were moved to fine 23 and 8, the same bench on the same tables gave errors of 3.66 to
5.27 ps after handovers at the ends of the fine range (doc/notes/handover-mid-range.md). Relock after a
5 us outage took 91 to 125 reference cycles at 4.0 and 3.2 GHz and 155 after a 45 ns outage. The planted
fault of tests/faults/logic_single_read.patch, applied to a copy, gave failed_checks 8.

The controller in d_cosim: ``sh tb/cosim_smoke.sh`` (build/runs/rtl/smoke, under a CPU second) showed
the preset coarse 20, fine 26 at 28 ps, search low, a handover to coarse 21 and fine 20 with the ratio of
12, lock rising at 69 ns, and stuck and lor low at the end.

The loop bench on stand-ins, ``python3 benches/loop.py --corner tt --behavioural
rx,div8,coarse,fine,drv,tree,pd --fit FIGURES --preset 10,18,9`` with the stand-in delays of the tt line
run (build/runs/behloop/run2, about 4 CPU seconds), locked at 39.9 ns with a lock error of 0.73 ps and a
frame spur of 0.28 ps; started with a search from reset (``--search --stop 160e-9``, search2) it locked at
129.9 ns, about 520 reference cycles from the start of the run, with an error of 0.92 ps.

Code steps on the present circuits
----------------------------------

The code-step bench on the circuits of this record (divider launching at cycle 6 with load-qualified upd,
resized coarse selects, the fine line loaded on its own edge), with the handovers of the controller from
fine 23 and 8, one round of handovers and fine walks of four codes a frame:

.. code-block:: sh

   python3 studies/codestep.py --corner C [--wirescale 2] --coarse K --stride 4 --rounds 1 --only tracking --run build/runs/codestep_C_tracking_K
   python3 studies/codestep.py --corner C --only search --run build/runs/codestep_C_search

The line deck loads every frame, held codes included, so the figures hold the spur of a load in a held
frame (about 0.6 ps on one edge at ss), which the controller's load output removes in the loop. The
tracking runs took about 23 CPU minutes each at tt and ss and about 50 at ff, and the search runs about 37,
with up to twelve simulations on the machine. The ff runs finished while the CI run of this record was
under way. The tracking runs at coarse 10 (tt) and 5 (ss) of an earlier start used handovers at the ends of
the fine range and were stopped when the controller's rule changed; they are not reported.

.. list-table::
   :header-rows: 1

   * - Run
     - Narrowest pulse, driver / leaf (%)
     - Edge move beyond the net change (fine steps)
     - Fine step, coarse step (ps), ratio
   * - tt, coarse 10 to 11
     - 47.07 / 47.15
     - 0.77
     - 1.633, 14.62, 8.95
   * - ss, coarse 5 to 6
     - 42.42 / 42.21
     - 8.10
     - 2.031, 18.53, 9.13
   * - ss with doubled wire loads, coarse 5 to 6
     - 42.27 / 42.05
     - 8.20
     - 2.246, 19.29, 8.59
   * - tt, coarse 20 to 21 (2.5 GHz lock)
     - 46.88 / 46.98
     - 0.72
     - ratio 8.97
   * - ss, coarse 13 to 14 (2.5 GHz lock)
     - 42.79 / 42.58
     - 8.31
     - ratio 9.14
   * - ss with doubled wire loads, coarse 13 to 14
     - 42.57 / 42.36
     - 8.26
     - ratio 8.57
   * - ff, coarse 16 to 17 (4.0 GHz lock)
     - 45.01 / 45.06
     - 9.52
     - ratio 8.91
   * - ff, coarse 29 to 30 (2.5 GHz lock)
     - 47.12 / 47.17
     - 0.82
     - ratio 8.42
   * - tt, search jumps
     - 116.7 / 116.6, no extra or missing pulse
     -
     -
   * - ss, search jumps
     - 123.1 / 122.9, no extra or missing pulse
     -
     -

The jumps 11 to 47, 0 to 32, 6 to 32 and 47 to 0 each kept the frame's single gated pulse over one period
at tt and ss, so the runt of 34.3% that the jump from (11,11) to (47,31) gave with the launch at cycle 5 is
gone. At tt the handovers at coarse 10 and 20 did not split, nor at ff at coarse 29; at ff at coarse 16 one
leaf edge moved by 9.5 fine steps. At ss and at ss with doubled wire loads the
up-handover from (5,23) to (6,16) moved one falling leaf edge by 20.7 ps and the next by -16.4 ps: the
coarse part took effect one edge before the fine part, the case of R15, although the pulse stayed at 42% of
the period (edges_leaf_fall.txt in the run folder). The fine register loads on the line's own edge two to
three periods after upd, while the turn unit's selects load within upd, so whether the two parts meet on
one edge depends on the edge timing at the turn unit and at the fine line, which differs between these runs;
the cause was not traced further here (doc/notes/handover-edge-alignment.md).

Closed loop on the present circuits
-----------------------------------

``python3 benches/loop.py --corner tt --preset 11,15,11 --stop 80e-9 --run build/runs/loop_tt_verify``
(about 62 CPU minutes) runs the analog core on transistors with the controller in d_cosim at 4.0 GHz,
preset through its register port with coarse 11, fine 15 and ratio 11 while rst_n held the loop, and
clk_hk at 100 MHz after the five writing edges. The fine code walked down one step a decision, the lock
flag rose at 57.4 ns and held for 3.8 decisions to the end, with the fine code dithering between 9 and 10 at
coarse 11. lock_error_ps was 0.53 ps with 2.87 ps peak to peak, and the frame spur 0.34 ps; stuck and lol
stayed low. The bench in sign-off starts three fine steps nearer, from coarse 11 and fine 12, and runs for
70 ns.

The line bench on the present circuits: ``python3 benches/line.py --corner ss --run
build/runs/line_ss_verify`` (1,389 CPU seconds): path_min_ps 111.1, path_max_ps 1076, span_ps 964.5, coarse
steps 18.88 to 19.82 ps, fine step 2.094 ps, fine_cover_ratio 3.27; rx, gate, coarse 0, fine 0, drv and
tree 20.0, 12.5, 16.1, 14.3, 20.5 and 27.8 ps. ``--corner ff --run build/runs/line_ff_verify`` (2,562 CPU
seconds): path_min_ps 57.8, path_max_ps 610.8, span_ps 553.0 (against at least 440), coarse steps 10.66 to
11.49 ps, fine step 1.227 ps, fine_cover_ratio 3.31.

Loop model, model bench and the loop at every corner
----------------------------------------------------

The loop model (itadel/model.py) was checked against the logic bench on the path tables of
tests/cases/path_tables, with the bench's jitter off and its release position printed in a scratch copy
of tb/ctrl_tb.sv (build/runs/logic_check in the model's worktree, not kept): the lock counts from reset
agreed in all eight cases (tt, ss, ff and ss with doubled wire loads, at 2.5 and 4.0 GHz), 442 to 449
cycles, and the codes agreed at all 56 ckdiv edges of each. With the bench's 0.3 ps of jitter every bench
count was among the model's counts over 200 seeds. Relock after 5 us counts one cycle more in the model,
because the logic bench counts the edge at which lock rises and the model the next one.

The runs of this section used the block measurements as they stood when each started: commit 1fa0ff7
for model_tt, loop_tt and loop_ss, and f28c68e for model_ss, model_ff and loop_ff. The final measurements
(commit fbd6c00) simulate one pulse for each coarse code and a second pulse with its own upd after each
jump, and their tables moved by under a picosecond (doc/notes/block-measurements.md); the CI run of the
README carries them.

``python3 benches/model_bench.py --corner tt --run build/runs/model_tt`` (282 CPU seconds, 270 of them
in the block measurements and 11 in the model): lock_cycles_2g5 497, lock_cycles_4g0 495,
relock_cycles 144 (96 at 2.5 GHz), freq_step_relock_cycles 620, jitter_peaking_db 0.007. The blocks at
tt: rx 14.62, gate 9.59, coarse 0 11.86, fine 0 10.45, drv 14.37 and tree 18.15 ps, fine step 1.559 ps,
coarse step 14.3 ps, detector offset -0.12 ps, sample noise 0.046 ps and line jitter 0.087 ps (estimates
from .noise with the BSIM-CMG default noise parameters, which the kit's cards do not set).

The fine-line fault (tests/faults/fine_half_bit.patch: the top bit switches eight of its sixteen loads)
applied to a copy of the project, netlists rebuilt, ``python3 benches/model_bench.py --corner tt --run
build/runs/model_tt_fault`` (207 CPU seconds): fine code 16 read 9.36 ps against 22.68 ps at code 15,
lock_cycles_2g5 2561 (no lock within 2,560 cycles), lock_cycles_4g0 569, relock_cycles 144 and
jitter_peaking_db 1.22, with the block measurements of commit 8442c8c. In the CI run of commit 91b3fa3,
with the final block measurements, the same fault gave lock_cycles_2g5 of 590 to 593 at the three
corners, under the 640 of the row, so it was not caught and was taken out of the sign-off. On the tables
of that run the model locks within 593 cycles even with the whole top bit off, and within 545 with bit 2
or bit 3 off: a dead fine bit slows the lock but does not stop it. The patch is not kept.

The loop bench (benches/loop.py) in the two-run form. ``python3 benches/loop.py --corner tt --run
build/runs/loop_tt`` measured the blocks as above, chose from the model a start two coarse codes from lock
from which the noiseless model settles in tracking with the path moved a picosecond either way, and ran
the stand-ins from (8,28) with ratio 8: two handovers, lock at 61.9 ns, lock_error_ps 0.47 with 2.1 ps
peak to peak, settled at (10,19). The stand-ins' tree was moved by 4.1 ps so that their path at the start
codes met the table's (the bridges' own delay at a 0.5 ps step). The transistor deck then started at
(10,14), five fine codes from the settled code, and gave two corrections of +1 three frames apart, the
first 6 frames after the first ckdiv rise after release as the model gave, with path changes of 1.533 and
1.703 ps against the model's 1.530 and 1.659: step_error_pct 2.66. That run wrote RATIO and so used six
fast clk_hk edges, which raised lor and cleared the reads at the first frame. The bench now writes no
ratio for the step and uses four edges; the step alone on the same table
(/work/scratch/step2_tt, not kept) gave the first correction after 5 frames, as the model did, and
step_error_pct 2.68 in 1,125 CPU seconds. The whole bench took 28.5 CPU minutes (blocks 5.2, transistor
step 22.8, with the machine fully loaded).

``python3 benches/loop.py --corner ss --run build/runs/loop_ss`` (23.3 CPU minutes, blocks 4.3): stand-in
settle from (8,4) with ratio 7, two handovers, lock at 61.9 ns, lock_error_ps -0.22, settled at (6,11);
transistor step from (6,16): two corrections of -1, latency 5 frames in both, path changes -2.08 and
-1.67 ps against the model's -2.35 and -1.96, step_error_pct 14.6. The fine steps measured on the fine line
alone read 12 to 17% larger than the changes seen in the loop at these codes at ss, against 2 to 3% at tt.

``python3 benches/loop.py --corner ff --run build/runs/loop_ff`` (28.0 CPU minutes, blocks 4.6, the
transistor step at a 1.5 ps step): stand-in settle from (18,6) with ratio 7, two handovers, lock at
61.9 ns, lock_error_ps -0.92, settled at (16,13); transistor step from (16,18): two corrections of -1,
latency 5 frames in both, path changes -1.26 and -1.26 ps against the model's -1.23 and -1.30,
step_error_pct 2.76. A first run stopped after the blocks: the table stand-ins could not take the 11 ps of
their multiplexers off the tree at ff (12.3 ps), so the driver now takes what the tree cannot.

``python3 benches/model_bench.py --corner ss --run build/runs/model_ss`` (255 CPU seconds): lock_cycles
494 at both rates, relock_cycles 123, freq_step_relock_cycles 620, jitter_peaking_db 0.018. ``--corner
ff --run build/runs/model_ff`` (290 CPU seconds): lock_cycles 496 at both rates, relock_cycles 144,
freq_step_relock_cycles 620, jitter_peaking_db 0.013.

Recorded transistor loops
~~~~~~~~~~~~~~~~~~~~~~~~~

The model, run with the production controller's rule of eight decisions one way, shows that a start two
coarse steps from lock in path always ends in loss of lock and a new search at frame 25, so the full
loops start two coarse codes from the lock code, within seven fine steps of path, and cross two handovers.
``make loopfull CORNER=C`` (benches/loop_full.py, 90 ns at 4.0 GHz, clk_hk at 100 MHz after five writing
edges, presets from the model on the tables of tests/cases/path_tables):

.. list-table::
   :header-rows: 1

   * - Corner, run folder
     - Preset
     - Lock (ns)
     - Held (decisions)
     - lock_error_ps
     - Peak to peak (ps)
     - Settled codes
     - CPU s
   * - tt, build/runs/loopsettle_tt
     - (8,29), ratio 8
     - 57.4
     - 5.4
     - 0.76
     - 2.72
     - (10,18)
     - 3,507
   * - ss, build/runs/loopsettle_ss
     - (8,1), ratio 8
     - 57.4
     - 5.4
     - -0.23
     - 3.52
     - (6,12)
     - 3,374
   * - ff, build/runs/loopsettle_ff (1 ps step)
     - (18,3), ratio 8
     - 57.4
     - 5.4
     - -0.50
     - 2.19
     - (16,14)
     - 7,155

Each crossed two handovers, and stuck and lol stayed low. The plots are doc/plots/lock_full_tt.png,
lock_full_ss.png and lock_full_ff.png.

A first set of these runs started two coarse steps from lock in path (presets (13,10), (8,12) and (18,14),
170 ns). The ss and ff runs were stopped after 20 minutes once the model had shown that they would search
again, and the tt run was stopped at 80 minutes to free memory; none of them was analysed.

The whole settle after the loop bench's step, on transistors, ``make loopstep CORNER=C STEP=c,f,r``
(benches/loop_full.py from the settled coarse code with the fine code five steps away, 75 ns, clk_hk as in
the full loops), with the model run on the loop bench's table of the same corner with the same preset,
clocks and divider phase:

.. list-table::
   :header-rows: 1

   * - Corner, run folder
     - Preset
     - Lock, transistors (ns)
     - Lock, model (ns)
     - Held (decisions)
     - lock_error_ps
     - CPU s
   * - tt, build/runs/loopstep_tt
     - (10,14), ratio 8
     - 51.40
     - 51.67
     - 3.9
     - 0.69
     - 3,561
   * - ss, build/runs/loopstep_ss
     - (6,16), ratio 7
     - 51.42
     - 51.67
     - 3.9
     - -0.14
     - 3,345
   * - ff, build/runs/loopstep_ff (1.5 ps step)
     - (16,18), ratio 7
     - 51.38
     - 45.67
     - 3.9
     - 0.30
     - 4,425

At ff the model locked one decision (6 ns) before the transistors, at the same settled codes (16,14);
at tt and ss the two agree within 0.3 ns. The difference at ff was not traced here.

Search from reset on transistors, ``make loopsearch CORNER=tt GHZ=4.0`` (build/runs/loopsearch_tt_4.0,
160 ns, 5,889 CPU seconds): coarse 32, 16, 8, 12, 10, 11, then the fine search and the calibration, and
lock at 117.4 ns, 466 reference cycles after the release at 1 ns; it held for 7.1 decisions with
lock_error_ps 0.66 (2.87 ps peak to peak) at (11,9). The model on the tt table of build/runs/loop_tt,
given the same clocks (register reset at 40 ps, five clk_hk edges from 0.1 ns, the divider's start-up
edge at 79 ps and its first frame), gives lock at 117.7 ns at the same codes. The plot is
doc/plots/search_tt_4.0.png. The first run at 2.5 GHz was killed by the kernel for want of memory at
5.1 GB, because the deck kept every node; the loop deck now saves only the vectors it writes, and the
run was started again: ``make loopsearch CORNER=tt GHZ=2.5`` (build/runs/loopsearch_tt_2.5, 250 ns,
10,130 CPU seconds) locked at 190.6 ns, 474 reference cycles after the release, and held for 6.2
decisions with lock_error_ps -0.03 (2.85 ps peak to peak) at (21,14). The model with the same clocks on
the tt table gives lock at 190.9 ns at the same codes. The plot is doc/plots/search_tt_2.5.png.

Fine step against the handover calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make finemargin CORNER=c FIGURES=...`` runs the loop model on a model bench's tables with every fine
step scaled down. On the model bench figures of the CI run of commit d5cc2f2 (tables of the present
circuits) it gives, in reference cycles, with the largest coarse step in mean fine steps as the ratio
(a count of 2561 is a loop that did not lock):

.. list-table::
   :header-rows: 1

   * - Fine step
     - tt ratio
     - tt lock 2.5 / 4.0 GHz, relock
     - ss ratio
     - ss lock 2.5 / 4.0 GHz, relock
     - ff ratio
     - ff lock 2.5 / 4.0 GHz, relock
   * - 1.0
     - 9.46
     - 497 / 490, 144
     - 9.48
     - 495 / 495, 123
     - 9.19
     - 496 / 496, 123
   * - 0.7
     - 13.51
     - 497 / 495, 123
     - 13.54
     - 497 / 518, 123
     - 13.13
     - 497 / 497, 144
   * - 0.6
     - 15.76
     - 2561 / 497, 123
     - 15.80
     - 497 / 519, 144
     - 15.32
     - 516 / 495, 144
   * - 0.5
     - 18.92
     - 2561 / 2561, 2561
     - 18.96
     - 2561 / 2561, 2561
     - 18.39
     - 2561 / 2561, 2561

Past about 14 fine steps a coarse step the calibration reads nothing and the loop searches again after
its first handover (design review C13). The circuit fault for the model bench was chosen from this. A
first version drew the fine loads' gate capacitors with 4 fins in place of 14: the model bench on a
patched copy (``make model``, one run at each corner) measured fine steps of 0.51, 0.53 and 0.49 of
their values at tt, ss and ff and gave lock_cycles 2561 at all three, but that is near the edge of the
table above, so the fault kept is the capacitors left at the symbol's default of 2 fins
(tests/faults/fine_small_loads.patch). The model bench on a copy with that patch at ss measured a fine
step of 0.868 ps against 2.055 ps (0.42) and gave 2561 for lock_cycles_2g5, lock_cycles_4g0 and
relock_cycles. Sign-off reruns it at every corner.

Loop bench cost at ff
~~~~~~~~~~~~~~~~~~~~~

The loop bench at ff costs most in its transistor step, the whole deck at a 1.5 ps step. These runs (``benches/loop.py --corner ff --run`` with run folders outside build/) were
made with every core of the machine busy, so their CPU times read high against each other.

``benches/loop.py --corner ff`` with the step ending at the model's latest latency over every divider
phase and start-up, one frame past it: 88.5 reference cycles, CPU 1,851 s (blocks 245, settle 15, step
1,591). The CI run of commit d5cc2f2 gave 1,600 s for the same bench.

The same with the step ending one cycle after the last two leaf edges of the second correction's frame,
found from the divider's phase: 76.0 reference cycles, CPU 1,810 s (blocks 273, settle 21, step 1,511
including 21 s for the divider's own run), on a busier machine. The figures (lock_error_ps -0.524,
latency 5 frames against the model's 5, step_error_pct 2.29) were those of the longer step. The divider's
own run is the reference receiver, div8 and the controller alone (benches/divider_start.sp). A first
version without the controller, with search held low, found the divider's first frame one period earlier
than the whole deck (1.1205 against 1.3713 ns), because the controller holds search high until its fourth
register write; with the controller it gave 1.3706 ns. It also stopped with a time step too small at
1.5 ps and runs at 1 ps.

Simulator settings on the first 6 ns of the same step deck at ff (``ngspice -b loop.sp`` on copies of that
run's step folder with tstop 6 ns and the settings below, run folders outside build/, CPU from
/usr/bin/time), the four run together: trap at 1.5 ps
413 CPU s; trap at 1.5 ps with reltol 2e-3, 406 s; trap and gear at 2 ps both stopped with a time step
too small within 0.5 ns. The settings are kept.

In the CI run of commit 636d46c the bench took 1,231, 1,220 and 1,611 CPU s at tt, ss and ff (step
cycles 76.1, 76.2, 76.0), with up to six other runs on the machine. ff stays over its line of 25 minutes
and is listed in signoff/pending.

The planted fine-line fault (tests/faults/fine_small_loads.patch) in the same CI run: the model bench on
the patched copy measured fine steps of 0.62, 0.87 and 0.47 ps at tt, ss and ff and gave lock_cycles_2g5
and lock_cycles_4g0 of 2561 (no lock) at every corner; the fault was caught.

Jitter bench
------------

Random jitter added by the line, locked at 2.5 GHz. Every figure here is an estimate from .noise at the
bias points of each edge and the delay sensitivity of each node, with BSIM-CMG's default noise
parameters, because the kit's model cards carry none. The method is described in the note Jitter bench.

Each row is ``signoff sim signoff/itadel.toml jitter --corner C`` at commit b8d142a, with the ``--at``
settings named: ``--at wirescale=2``, ``--at temp=-40 --at vdd=0.665``, ``--at temp=125 --at
vdd=0.665``, ``--at rspread=1.15 --at cspread=1.15`` and ``--at rspread=0.85 --at cspread=0.85``.
Sign-off ran each in build/signoff/itadel.sim.jitter/spec/jitter (folders ``tt``, ``ss``, ``ff``,
``ss_wirescale_2.0``, ``ss_temp_-40.0_vdd_0.665``, ``ff_temp_125.0_vdd_0.665``,
``ff_cspread_1.15_rspread_1.15`` and ``ss_cspread_0.85_rspread_0.85``), and the next run clears that
folder, so each was copied to build/runs/v3_signoff_NAME. The runs went one at a time from 19:05 to 19:27
machine time. CPU seconds are the bench's own ngspice time (path decks and noise decks), with the eight
cores shared with other workers' runs (load average 4.9 to 6.1 at the start of each). A run that needed a second
path deck moved from its first code to the lock code it measured, and at ss with doubled wire loads the
gate held back the first line edge, so the deck at the lock code ran with four line edges.

.. list-table::
   :header-rows: 1

   * - Run
     - Lock code
     - Path (ps)
     - rj_ps
     - Thermal (ps)
     - Flicker (ps)
     - rj_scaled_ps
     - Path runs
     - CPU s
   * - tt
     - 21
     - 403.9
     - 0.288
     - 0.287
     - 0.0087
     - 0.288
     - 1
     - 100
   * - ss
     - 13
     - 393.8
     - 0.425
     - 0.425
     - 0.0118
     - 0.425
     - 1
     - 106
   * - ff
     - 29
     - 396.5
     - 0.199
     - 0.199
     - 0.0064
     - 0.199
     - 1
     - 137
   * - ss, wirescale 2
     - 12
     - 395.3
     - 0.427
     - 0.427
     - 0.0124
     - 0.428
     - 2
     - 204
   * - ss, -40 C, 0.665 V
     - 17
     - 407.6
     - 0.300
     - 0.300
     - 0.0110
     - 0.300
     - 2
     - 210
   * - ff, 125 C, 0.665 V
     - 21
     - 404.6
     - 0.343
     - 0.343
     - 0.0066
     - 0.343
     - 2
     - 244
   * - ff, rspread and cspread 1.15
     - 29
     - 404.4
     - 0.200
     - 0.200
     - 0.0066
     - 0.200
     - 1
     - 130
   * - ss, rspread and cspread 0.85
     - 14
     - 399.5
     - 0.425
     - 0.425
     - 0.0115
     - 0.425
     - 2
     - 176

The split by block, in ps rms over the stages of each block:

.. list-table::
   :header-rows: 1

   * - Run
     - rx
     - gate
     - coarse
     - fine
     - drv
     - tree
   * - tt
     - 0.075
     - 0.043
     - 0.245
     - 0.074
     - 0.088
     - 0.042
   * - ss
     - 0.136
     - 0.072
     - 0.335
     - 0.127
     - 0.151
     - 0.076
   * - ff
     - 0.046
     - 0.027
     - 0.176
     - 0.046
     - 0.053
     - 0.025
   * - ss, wirescale 2
     - 0.139
     - 0.075
     - 0.330
     - 0.133
     - 0.158
     - 0.077
   * - ss, -40 C, 0.665 V
     - 0.083
     - 0.045
     - 0.248
     - 0.085
     - 0.102
     - 0.048
   * - ff, 125 C, 0.665 V
     - 0.085
     - 0.052
     - 0.295
     - 0.087
     - 0.104
     - 0.047
   * - ff, rspread and cspread 1.15
     - 0.047
     - 0.027
     - 0.177
     - 0.046
     - 0.054
     - 0.027
   * - ss, rspread and cspread 0.85
     - 0.126
     - 0.071
     - 0.343
     - 0.125
     - 0.149
     - 0.069



Every run meets the specification's 2 ps at most, by a factor of 4.7 at its worst, ss with doubled wire
loads (0.427 ps). Thermal noise dominates. Flicker is 1.9 to 3.7% of the rms total, and the coarse line
gives over half of the variance in every run. rj_scaled_ps, with coarse units 2 and 3 standing for all
forward and return units of their parity, agrees with the direct figure within 0.2% in every run. The
costliest of tt, ss and ff is ff, whose 72 stages and 1.5 ps step take 137 CPU s (119.6 in the path deck,
17.8 in the noise decks). A crossing whose first code is several codes from lock pays for a second path
deck, up to 244 CPU s (ff at 125 C and 0.665 V, first code 29, lock code 21).

An earlier version of the bench (commit 44876cd, four line edges in every deck) gave rj_ps within 0.0001
ps of these in every run, at 94, 97 and 163 CPU s at tt, ss and ff (load average 4.6 to 4.9), and at
126, 88 and 198 CPU s in a second pass at commit a30dc5f (load average 5.0 to 5.9). Those runs were
copied to build/runs/final_signoff_NAME and confirm_signoff_NAME.

The phase noise plot (doc/plots/phase_noise_by_source.png) comes from ``make jitter-plot``, which reads
the stage table of ``.venv/bin/python benches/jitter.py --corner ss --run build/runs/jitter_ss`` (commit
b8d142a, rj_ps 0.425, 110 CPU s, load average 5.6 to 6.1). It shows each block's thermal and flicker
parts as single-sideband phase noise at 2.5 GHz, the white part spread evenly up to 1.25 GHz. The coarse
line's thermal noise is the largest source at every offset, at about -140 dBc/Hz, and each block's
flicker lies under its own thermal floor above about 300 kHz.

The charge-kick check, ``make jitter-kicks CORNER=ss`` (build/runs/jitter_kicks_ss, commit 44876cd, whose
kick deck and stage copies are unchanged since, 75 CPU s, load average 4.7 to 5.6), compares the bench's
sensitivity and noise with the kicks at two stages. Flicker is given over one unit of ln f, before the
band.

.. list-table::
   :header-rows: 1

   * - Stage
     - 10 to 90% swing from the crossing (ps)
     - Kick sensitivity, peak (ps/fC)
     - Bench, 1/I (ps/fC)
     - Thermal, kicks and bench (fs)
     - Flicker, kicks and bench (fs)
   * - Receiver output (ck_path)
     - -2.8 to +4.9
     - 5.92
     - 7.84
     - 40.3, 52.1
     - 0.32, 0.36
   * - Gate output (gated)
     - -3.9 to +7.7
     - 3.66
     - 4.52
     - 33.5, 49.0
     - 0.30, 0.40

The bench reads 1.3 to 1.5 times the kicks for thermal noise and 1.1 to 1.4 times for flicker, so rj_ps
errs high. Kicks from 24 to 18 ps before the receiver output's crossing still move it by about 0.27
ps/fC, which the bench's window leaves out. Their share of the kicks' thermal figure is small, because
the sensitivity there is a twentieth of the peak.

Not run: the kicks at other stages or corners, the bench at fine codes other than 16, and a check of the
estimate against a transient with noise sources, which ngspice cannot seed.

Line and loop bench cost
------------------------

Line bench on the path deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The line bench now runs benches/blocks_path.sp with the fine code loaded between pulses
(doc/notes/line-bench-cost.md). Every run below is ``signoff sim signoff/itadel.toml line --corner C`` in
this worktree, in run folder build/signoff/itadel.sim.line/spec/line/C, which each later run at the same
corner replaced. The machine's eight cores were shared with four to six other simulations throughout
(load average 4.6 to 5.8), so the CPU times read high. No run on an idle machine was made.

The frame bench before the change (commit 6aa42ff) at tt took 807.5 CPU s. The figures of the path deck
at commit 4bdcfb5:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, frame bench
     - tt
     - ss
     - ff
   * - path_min_ps
     - 78.88
     - 78.86
     - 111.1
     - 57.74
   * - path_max_ps
     - 798.3
     - 798.4
     - 1076
     - 610.8
   * - span_ps
     - 719.5
     - 719.5
     - 964.9
     - 553.1
   * - coarse_step_min_ps, coarse_step_max_ps
     - 14.36, 14.68
     - 14.67, 14.70
     - 19.45, 19.56
     - 11.21, 11.36
   * - fine_range_min_ps
     - 48.37
     - 47.21
     - 63.11
     - 37.04
   * - fine_cover_ratio
     - 3.294
     - 3.212
     - 3.227
     - 3.260
   * - rx, gate, coarse 0, fine 0, drv, tree (ps)
     - 14.62, 9.50, 11.91, 10.38, 14.22, 18.26
     - 14.59, 9.48, 11.91, 10.36, 14.28, 18.24
     - 19.97, 12.51, 16.07, 14.19, 20.53, 27.82
     - 10.90, 7.55, 9.09, 7.60, 10.26, 12.34
   * - path at (0,31), (0,0), (1,0) (ps)
     - 127.26, 78.88, 93.50
     - 127.34, 78.86, 93.53
     - 176.43, 111.08, 130.64
     - 95.90, 57.74, 69.04
   * - path at (12,0), (13,0) (ps)
     - 250.09, 264.77
     - 250.81, 265.50
     - 341.85, 361.30
     - 189.76, 200.97
   * - path at (46,0), (47,0), (47,31) (ps)
     - 735.52, 749.88, 798.35
     - 736.49, 751.17, 798.38
     - 993.28, 1012.8, 1076.0
     - 562.39, 573.75, 610.79
   * - select_margin
     -
     - 0.980
     - 0.978
     - 0.971
   * - CPU s
     - 807.5
     - 255.3
     - 304.0
     - 362.7

Every row of the line bench is met at the three corners. The frame bench's figures at ss and ff are
those of doc/notes/line-bench-cost.md: at ss (line_ss_final, 811 CPU s) path_min_ps 111.1, path_max_ps
1076, span_ps 964.5 and fine_cover_ratio 3.35, and at ff at its 1.5 ps step (line_ff_1p5, 759 CPU s)
58.2, 612.5, 554.3 and 3.31, against 57.8, 610.8, 553.0 and 3.31 in its 1 ps record. The path deck runs
at 1 ps at ff. The paths at (12,0) to (47,0) read 0.7 to 1.3 ps longer at tt than in the frame bench,
because each of these pulses follows another through the same units by a few hundred picoseconds, and so
the fine range at coarse 47 and the cover ratio read lower. In the CI run of commit 636d46c the frame
bench took 12.6, 12.4 and 15.9 CPU minutes at tt, ss and ff.

Earlier runs of the same bench on the way:

- ``python3 benches/line.py --corner tt --run build/runs/line_path_tt``, sources placed for four stages
  to the gate output and no upd after the last pulse: 231.4 CPU s, every path within 0.2 ps of the
  table's tt column. The first try of this deck had no warm-up pulse and stopped with 10 rising edges at
  the gate output for 11 pulses, because the div8 gate came up closed.
- At commit 970354d (sources placed for six stages, a upd after the last pulse): tt 273.5 CPU s, every
  path within 0.15 ps of the run above, so the upd after the last pulse does not slow it as the pulse
  ahead slows the one at (47,0); ff 343.1 CPU s, every figure within 0.2 ps of the table's ff column. At ss the run stopped at 2.79 ns with a
  time step too small as upd fell while the second pulse at (12,0) reached its turn unit (run folder
  copied to build/runs/signoff_line_ss_front6). Placing the sources for five stages keeps upd and the
  pulses where the gate copy's plan had them, and ss then ran through.

Model bench on the path deck through the div8 cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block deck shares the line bench's path deck, so its coarse table is now measured through the
receiver and the div8 cell in place of the gate copy. ``make model CORNER=tt`` at commit 4bdcfb5 (run
folder build/runs/model_tt, 226.7 CPU s of which the path deck 178.9) against the same bench at commit
6aa42ff, run from an export of that commit (``python3 benches/model_bench.py --corner tt --run
build/runs/model_old_tt``, 263.3 CPU s of which the path deck 195.3), both with about five other
simulations on the machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - 6aa42ff, gate copy
     - 4bdcfb5, div8 cell
   * - coarse_0_ps, coarse_12_ps, coarse_47_ps
     - 79.04, 250.78, 751.13
     - 78.89, 250.80, 751.21
   * - coarse0, fine0, drv, tree (ps)
     - 11.86, 10.45, 14.37, 18.15
     - 11.85, 10.37, 14.23, 18.23
   * - fine_step_ps, select_margin
     - 1.559, 0.973
     - 1.559, 0.972
   * - lock_cycles_2g5, lock_cycles_4g0
     - 497, 490
     - 496, 473
   * - relock_cycles, freq_step_relock_cycles
     - 144, 620
     - 144, 620
   * - jitter_peaking_db
     - 0.016
     - 0.443

rx_ps, gate_ps, offset_ps and sample_noise_ps come from other decks and did not change. The coarse table
moved by 0.15 ps at most, and its simulated codes agree with the line bench's paths at tt within 0.15 ps
(coarse_13_ps 265.49 against 265.50). The lock from reset at 4.0 GHz took 17 cycles fewer and the jitter
peak rose to 0.44 dB, within the range of 0.02 to 1.6 dB that the CI run of commit 636d46c gave over the
corners. Every model row stays met at tt.

Loop bench cost at ff, fourth attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor step now ends half a cycle after the last frame in place of one and a half. The path change
of a correction is read on the feedback edges of its frame up to 8.5 cycles after the frame starts, and
those edges come within eight cycles, so the half cycle covers the quarter period by which the divider's
own run may place the frame. The divider's own run stops 1.1 frames after the release in place of 1.5.
The blocks are measured on the path deck through the div8 cell.

``make loop CORNER=ff`` at commit 185c4ac (run folder build/runs/loop_ff, with about five other
simulations on the machine, load average 5.5) took 1,900 CPU s: blocks 374 (path deck 287, fine 44,
rx 14, offset 28, noise 2), settle 27 and step 1,499 including the divider's own run. The settle started
at (13,30) with ratio 7, crossed two handovers and locked at 61.85 ns, held 6.5 decisions at (15,23):
lock_error_ps 0.045 with 1.92 ps peak to peak. The step from (15,18) ran 75.0 reference cycles after the
release and gave two corrections of +1, the first 5 frames after the first frame as in the model, with
path changes of 1.270 and 1.237 ps against the model's 1.280 and 1.282: step_error_pct 3.53. Both rows
are met at ff.

Against the second attempt above (76.0 cycles, step 1,511 CPU s on a busier machine) the step is one
cycle shorter, about 1% of its cost. The blocks took 374 CPU s against 245 and 273. The path deck ran
3,096 time points against about 2,830 with the gate copy, because of the warm-up pulse, and the rest of
the difference is the load. The bench stays over its line of 25 minutes at ff and over the 20 minutes
sought.

No cut that keeps the bench's checks was found for the rest. The step's 1.5 ps time steps cost about
107 ms of CPU each (14,015 of them for 75 cycles). Its length is set by the controller: the first
decision comes at frame 4 and its code at frame 5, the second three frames later, and a new code reaches
the edges launched from cycle 5 of its frame, so the step needs about 73 cycles after the first frame.
A start nearer the first correction would need a controller that decides earlier after its release.
The path deck, which is 77% of the block measurements, cannot take a longer step at ff.

``make loop CORNER=tt`` at the same commit (run folder build/runs/loop_tt, load average 5.0 to 5.1) took
1,610 CPU s: blocks 318, settle 25 and step 1,266. The settle started at (8,28) with ratio 8, crossed two
handovers, locked at 61.86 ns and held 6.5 decisions at (10,17): lock_error_ps -0.58 with 3.32 ps peak
to peak. The step from (10,22) ran 75.1 cycles and gave two corrections of -1, 5 frames after the first
frame as in the model, with path changes of -1.641 and -1.544 ps against -1.650 and -1.585:
step_error_pct 2.56. Both rows are met at tt. The CI run of commit 636d46c counted 1,231 CPU s for this
bench at tt, and the same code's blocks took 227 CPU s at tt in build/runs/model_tt an hour earlier
against 318 here, which shows how far the load moves these counts. The loop bench was not run at ss.

Duty bench
----------

``signoff sim signoff/itadel.toml duty --corner C`` runs benches/duty.py on the analog core flattened
into one subcircuit: the reference receiver, div8 with its gate in tracking, the coarse line, the fine
line, the driver and the tree replica, with the feedback receiver and the detector as their loads. The
code is (47,31) with search and load low, and the reference enters at 4.0 GHz through a copy of the leaf
buffer and 200 ohm with 2 fF. Each run starts from an operating point in which the selects, the fine
register and the divider's mode flip-flops are held at the code (doc/notes/duty-bench-start.md), drops the
first leaf cycle and takes the mean duty at vdd/2 of the next two whole periods, rising edge to rising
edge. One nominal run is followed by seeds 1 to 10, each with delvtrand of sigma 20 mV over the square
root of the fin count on every device of the chain. duty_hi_pct and duty_lo_pct are the mean plus and
less three sample sigma of the ten seeds. The run folder is build/signoff/itadel.sim.duty/spec/duty/C,
which each later ``signoff sim`` of the bench empties. The load was five to six other simulations on the
eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Path (ps)
     - Reference duty (%)
     - Nominal (%)
     - Mean (%)
     - Sigma (%)
     - Mean plus 3 sigma (%)
     - Mean less 3 sigma (%)
     - CPU (s)
   * - tt
     - 2
     - 798.3
     - 49.42
     - 51.45
     - 51.17
     - 0.764
     - 53.46
     - 48.88
     - 1,250
   * - ss
     - 3
     - 1,079
     - 49.00
     - 51.51
     - 51.03
     - 1.12
     - 54.39
     - 47.67
     - 1,015
   * - ff
     - 1.5
     - 612.5
     - 49.53
     - 51.17
     - 50.95
     - 0.554
     - 52.61
     - 49.29
     - 1,687

Both rows are met at every corner, with the least margin at ss (54.39% against 55%). The reference at the
receiver input is itself 0.5 to 1.0 points below 50%, and the chain adds 2.0 (tt), 2.5 (ss) and 1.6 (ff)
points to it in the nominal runs, so the systematic part of the leaf's duty is 1.2 to 1.5 points above 50%.
The seeds' means lie 0.2 to 0.5 points below the nominal runs. Each seed stops 30 ps plus 2% of the
nominal path after the nominal run's last measured edge.

The CPU times hold steps that stopped: at tt the nominal run stopped at 3 ps and the bench ran again at
2 ps, and at ff the second seed stopped at 2 ps after the nominal run and the first seed, and the bench ran
again at 1.5 ps (4.1 minutes of wall time went to the 2 ps runs). The bench now starts at 2 ps at tt and
1.5 ps at ff. At ss the nominal run took 78 s and each seed about 94 s, and at ff the nominal run at
1.5 ps took 117 s. A seed's run covers its operating point, the path and three periods (1.9 ns at
ss, 1.4 ns at ff), so the bench stays over 10 CPU minutes a corner at this load, and over 20 at ff.

With doubled wire loads at ss, ``signoff sim signoff/itadel.toml duty --corner ss --at wirescale=2`` (run
folder build/signoff/itadel.sim.duty/spec/duty/ss_wirescale_2.0, 3 ps step, 1,129 CPU s with five to six
other simulations on the machine) measured a path of 1,133 ps, a reference duty of 48.98%, a nominal duty
of 51.86%, a mean of 51.32% with a sigma of 1.28 points, and so 55.16% and 47.48% for the mean plus and less
three sigma. The upper figure misses 55% by 0.16 points. Against wirescale 1 the nominal rises by 0.35
points and the sigma by 0.16, and each seed moves the same way (seed 1 from 52.75 to 53.25%, seed 10
from 49.44 to 49.51%). This is listed in signoff/pending.

At ss and -40 C, ``signoff sim signoff/itadel.toml duty --corner ss --at temp=-40 --at vdd=0.665`` (run
folder ``build/signoff/itadel.sim.duty/spec/duty/ss_temp_-40.0_vdd_0.665``) measured a path of 934.2 ps, a
reference duty of 49.35%, a nominal duty of 51.56%, a mean of 51.12% with a sigma of 1.065 points, and
54.32% and 47.93% for the mean plus and less three sigma, both met. The first seed stopped at 3 ps and the
bench ran again at 2 ps, so the 1,752 CPU s (nominal run 177 s at 2 ps) include the 3 ps runs, with five to
six other simulations on the machine.

The single-block runs (``make dutyblocks CORNER=ss``, six times the bench's cost) and the other three
crossings (ff at 125 C and 0.665 V, ff with rspread and cspread at 1.15, ss with rspread and cspread at
0.85) were not run for lack of time.

Nominal runs of the same deck at ss, made from a scratch script that calls benches/duty.py's simulate
function and is not committed, set the step and split the systematic part by block. A 2 ps step
(build/runs/duty_try_ss, 2.4 ns, 155 CPU s) read the steady leaf duty as 51.55%, 3 ps
(duty_try_ss3, 1.9 ns, 91 CPU s) 51.51% and 4 ps (duty_try_ss4, 2.0 ns, 91 CPU s) 51.43%, and 5 ps
stopped with a time step too small at 762 ps (duty_try_ss5). The first leaf cycle read 0.3 points below
the steady ones in each. duty_try_ss3 also wrote the block outputs, whose steady duties were 49.00%
(rxin_ref), 49.34% (ck_path), 49.46% (gated), 50.75% (coarse_out), 51.60% (fine_out), 51.69% (trunk)
and 51.51% (leaf). These runs preceded the 10 Gohm shunt on every node, and duty_try_ss held only the
outputs of the divider's mode flip-flops, so its first reference edge did not pass the gate.

Reference at 50% and driver trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench now sets the source's pulse width at the start of each of its own runs, from short runs of the
source, the leaf buffer copy, Rs, Cs and a receiver at the same corner and step, so that the reference is
within 0.02 points of 50% at the receiver input (note Duty bench reference below 50%). Every run of the core
fails the bench if the reference there is more than 0.1 point from 50%, and reference_duty_pct is the
reading furthest from 50% over the runs. The duty is taken as the high time over the 250 ps period for the
second and third high pulses at the leaf, whose rising edges must also lie one period apart within 0.2%,
and the run stops after the third falling edge. On four waveforms at ss with the 50% reference (the nominal
runs with 6+6 and 8+4 driver fins and seeds 1 and 2 of the stopped run below) this read within 0.002
points of the rising-edge-to-rising-edge duty of the same cycles. The nominal run is made only with
``--nominal`` (``make dutynominal CORNER=C``), so the rows rest on the ten seeds alone, and the first
seed's path sets the stop of the other nine.

With the 50% reference and the driver as it was (6+6 fins), ``signoff sim signoff/itadel.toml duty
--corner ss`` (run folder build/signoff/itadel.sim.duty/spec/duty/ss) was stopped after five seeds to
free a core for the trim. The five seeds read 53.84, 51.63, 52.52, 51.61 and 51.95%, and seed 1 read
1.09 points above its figure with the old reference (52.75%), the same shift as the nominal run (52.60%
against 51.51%). Adding that shift to the old ten-seed figure puts the mean plus three sigma near 55.5%,
over duty_high. This is an estimate from a partial run.

The driver's first inverter was then set to 7 p and 5 n fins (note Duty margin and the driver trim). With the trim,
``signoff sim signoff/itadel.toml duty --corner C --out build/signoff/duty2_C`` gave the following. The
run folders are build/signoff/duty2_C/spec/duty/C. The load average of the machine was 3.9 to 5.5 on the
eight cores during these runs, with up to two other runs of this work and the runs of other workers.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Width (ps)
     - Reference duty (%)
     - Path, seed 1 (ps)
     - Mean (%)
     - Sigma (%)
     - Mean plus 3 sigma (%)
     - Mean less 3 sigma (%)
     - CPU (s)
   * - tt
     - 2
     - 106.5
     - 49.99
     - 798.6
     - 50.28
     - 0.778
     - 52.62
     - 47.95
     - 863
   * - ss
     - 3
     - 107.5
     - 49.99
     - 1,079
     - 49.99
     - 1.137
     - 53.40
     - 46.58
     - 1,027
   * - ff
     - 1.5
     - 106.2
     - 49.99
     - 613
     - 50.34
     - 0.560
     - 52.02
     - 48.66
     - 1,289

The ten seeds read 51.66, 49.47, 50.29, 49.49, 49.85, 48.47, 50.13, 50.65, 51.61 and 48.31% at ss, and
51.15, 50.06, 50.64, 50.09, 50.20, 49.49, 50.39, 50.67, 51.09 and 49.61% at ff. Each seed at ss moved by
about 2.1 points against the 6+6 driver with the same reference (seed 1 from 53.84 to 51.66%). The width
runs took under a second at each corner. At ff a seed took 120 to 140 CPU s, so the bench stays over 20
CPU minutes at ff on a shared machine. No run on an idle machine was made.

The line bench on the trimmed driver: ``signoff sim signoff/itadel.toml line --corner ff --out
build/signoff/duty2_line_ff`` (run folder build/signoff/duty2_line_ff/spec/line/ff, 1,107 CPU s with a
load average of 3.9 to 5.0) measured path_min_ps 59.1, path_max_ps 614, span_ps 554.9, coarse steps 11.25
to 11.42 ps, fine step 1.244 ps, fine_cover_ratio 3.374 and a driver delay of 11.23 ps, every row met.
Against the last recorded ff run of the line bench the minimum path is 1.3 ps longer, the maximum path
3.2 ps longer, the span 1.9 ps wider and the fine step 0.017 ps longer.
``signoff sim signoff/itadel.toml line --corner ss --out build/signoff/duty2_line_ss`` (run folder
build/signoff/duty2_line_ss/spec/line/ss, 664 CPU s with a load average of 3.0 to 4.7) measured
path_min_ps 112.7, path_max_ps 1079, span_ps 965.8, coarse steps 19.10 to 19.41 ps, fine step 2.136 ps,
fine_cover_ratio 3.412 and a driver delay of 22.02 ps, every row met. Against the recorded ss run
(line_ss_verify) the driver is 1.5 ps slower, the minimum path 1.6 ps and the maximum path 3 ps longer,
and the fine step 0.042 ps longer.

The ten seeds at tt read 51.43, 49.93, 50.59, 49.88, 50.17, 49.19, 50.37, 50.76, 51.32 and 49.16%.

With doubled wire loads at ss, ``signoff sim signoff/itadel.toml duty --corner ss --at wirescale=2 --out
build/signoff/duty2_ss_ws2`` (run folder build/signoff/duty2_ss_ws2/spec/duty/ss_wirescale_2.0, 3 ps
step, width 107.6 ps, 701 CPU s with a load average of 3.0 to 4.7) measured a path of 1,134 ps for seed
1, a reference of 49.99% at the receiver input, a mean of 50.26% with a sigma of 1.298 points, and so
54.15% and 46.36% for the mean plus and less three sigma, both met. The seeds read 52.17, 49.61, 50.60,
49.66, 50.09, 48.50, 50.52, 51.01, 52.06 and 48.35%.

The crossings at -40 C and the other corners of the crossing list, the single-block runs and the nominal
runs (``make dutynominal``) were not run on the trimmed driver for lack of time.

The cost of a seed at ff was split with one run of seed 1's deck stopped 3 ps after the operating point
(build/runs/duty2_op_ff, ngspice on its own, 20.9 CPU s with a load average of 3.0): the operating point
takes about a sixth of a seed's 120 to 140 CPU s, and the transient over the path and two and a half
periods at the 1.5 ps step takes the rest.

Offset bench over 20 seeds
--------------------------

These runs are of the offset bench (benches/static_error.py, doc/notes/offset-bench.md) at commit 78f727c,
each ``signoff sim signoff/itadel.toml offset --corner C`` with its ``--at`` settings. Sign-off writes
each run to build/signoff/itadel.sim.offset/spec/offset/C and empties that folder at its next run, so
every run was copied to the folder named in the tables. CPU seconds are the user time of the whole
sign-off command on one core, with the eight cores shared with five or six other simulations (load
average 4.8 to 6.0). Every seed's window held its turn, and no seed had a misfit sample.

.. list-table::
   :header-rows: 1

   * - Case
     - Kept as
     - nominal_offset_ps
     - offset_mean_ps
     - offset_sigma_ps
     - largest_fine_step_ps
     - static_error_lo_ps
     - static_error_hi_ps
     - CPU s
   * - tt
     - build/runs/so_tt
     - -0.505
     - -0.347
     - 0.443
     - 1.712
     - -2.531
     - 1.837
     - 621
   * - ss
     - build/runs/so_ss
     - -0.504
     - -0.368
     - 0.745
     - 2.390
     - -3.797
     - 3.060
     - 514
   * - ff
     - build/runs/so_ff
     - -0.512
     - -0.360
     - 0.354
     - 1.325
     - -2.085
     - 1.365
     - 527

The CPU time splits as follows (calibrate, centre, 20 seeds, fine line): tt 12, 95, 467 and 45 s; ss 12,
63, 405 and 33 s; ff 9, 61, 427 and 30 s. The offsets of the seeds in picoseconds:

.. list-table::
   :header-rows: 1

   * - Seed
     - tt
     - ss
     - ff
   * - 1
     - -0.515
     - -0.512
     - -0.532
   * - 2
     - 0.323
     - 0.830
     - 0.315
   * - 3
     - -0.398
     - -0.898
     - -0.412
   * - 4
     - -0.081
     - -0.074
     - -0.092
   * - 5
     - 0.237
     - 0.738
     - 0.232
   * - 6
     - -0.971
     - -1.471
     - -0.481
   * - 7
     - -0.143
     - -0.136
     - -0.153
   * - 8
     - -0.340
     - -0.335
     - -0.356
   * - 9
     - 0.470
     - 0.977
     - -0.041
   * - 10
     - -0.737
     - -1.235
     - -0.751
   * - 11
     - -0.926
     - -0.922
     - -0.441
   * - 12
     - -0.607
     - -0.603
     - -0.625
   * - 13
     - -0.296
     - -0.294
     - -0.308
   * - 14
     - 0.012
     - 0.017
     - -0.504
   * - 15
     - 0.326
     - 0.829
     - 0.320
   * - 16
     - -0.873
     - -1.366
     - -0.891
   * - 17
     - -0.561
     - -1.059
     - -0.576
   * - 18
     - -0.761
     - -0.758
     - -0.772
   * - 19
     - -0.454
     - -0.453
     - -0.469
   * - 20
     - -0.644
     - -0.639
     - -0.659

Two earlier states of the bench were run at tt. The first placed all 20 seeded copies in one deck, each
on its own feedback source and moved window, and was not kept: sign-off stopped it at its 20-minute
time-out after 1,176 CPU seconds, still in the seeds deck. The second, commit caf8a6d, ran one deck a
seed without the moved windows, so every seed's offset fell on the same 0.5 ps grid: static_error_hi_ps
1.853 and static_error_lo_ps -2.52 at tt, in 490 CPU seconds (run folder overwritten since).

Detector fault
~~~~~~~~~~~~~~

The circuit fault tests/faults/detector_slow_data.patch leaves the detector's second data-path inverter
(Npdd2, Nndd2) at 1 fin instead of 4. It was run on a copy of the worktree at commit 4cd90bf in
build/faultcopy (rsync without build and .venv, ``patch -p1``, ``make netlists``), with the same
``signoff sim`` command there. Its 1-fin devices carry a threshold sigma of 20 mV, so the seeds spread
further than on the design, and some seeds' windows were moved towards their turn once (seeds listed).
A first run at tt and ss of commit 78f727c, which had no window moves, stopped with a seed outside its
window (nominal offsets -9.50 ps at tt and -11.50 ps at ss).

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept as
     - nominal_offset_ps
     - offset_mean_ps
     - offset_sigma_ps
     - static_error_lo_ps
     - static_error_hi_ps
     - Seeds moved
     - CPU s
   * - tt
     - build/runs/so_fault_tt2
     - -9.502
     - -9.292
     - 1.336
     - -14.16 (missed)
     - -4.427
     - 5, 15
     - 637
   * - ss
     - build/runs/so_fault_ss2
     - -11.50
     - -11.69
     - 2.010
     - -18.92 (missed)
     - -4.467
     - 2, 5, 9, 10, 11, 15, 16, 18, 20
     - 827
   * - ff
     - build/runs/so_fault_ff2
     - -7.507
     - -7.825
     - 0.900
     - -11.19 (missed)
     - -4.462
     - none
     - 686

The fault misses static_error_low at every corner, by 6.2 ps at tt, 10.9 ps at ss and 3.2 ps at ff, and
sign-off reruns it at every corner.

Doubled wire loads and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are of commit 4cd90bf at ss, the corner with the widest static error, and at the crossings,
each ``signoff sim signoff/itadel.toml offset --corner C`` with the ``--at`` settings shown, under the
same load as above. No seed's window was moved.

.. list-table::
   :header-rows: 1

   * - Case
     - Kept as
     - nominal_offset_ps
     - offset_mean_ps
     - offset_sigma_ps
     - largest_fine_step_ps
     - static_error_lo_ps
     - static_error_hi_ps
     - CPU s
   * - ss, ``--at wirescale=2``
     - build/runs/so_ss_w2
     - 0.501
     - 0.314
     - 0.866
     - 2.681
     - -3.623
     - 4.252
     - 632
   * - ss, ``--at temp=-40 --at vdd=0.665``
     - build/runs/so_ss_cold_low
     - 0.500
     - -0.115
     - 0.666
     - 1.925
     - -3.076
     - 2.846
     - 738

The crossings ff at 125 C and 0.665 V, ff with rspread and cspread at 1.15, and ss with rspread and
cspread at 0.85 were not run, for want of time on the one core.

Power, crossings and doubled wire loads
---------------------------------------

Power bench
~~~~~~~~~~~

The power bench (benches/power.py with benches/power.sp) runs the analog core of spice/core.spice on
transistors at 4.0 GHz in tracking, so the gate passes every reference pulse. The lock codes come from
the bench's own block decks at the corner, the same decks as the block measurements: the path at coarse
codes 0, 1, 22 and 23, the fine line over its 32 codes, and the receiver and gate. The codes whose path
from the reference receiver's input to the leaf is nearest one period, with the fine code between 8 and
23, are taken as the lock codes.

The whole core then runs with the codes from benches/code_sequence.v. Three warm-up frames load the lock
codes, because the divider's start after the supply ramp cuts the first two short
(doc/notes/power-bench-start.md). The first judged frame holds them (load low, no upd) and the second loads the fine code one step
up, as a locked loop does once a decision (every third frame). Every block's vdd pin is fed through its
own 0 V source from the ramped supply. The energy of each frame is the integral of v(vdd) times the
source current from one ckdiv rise to the next, and a decision's power is two hold frames and one load
frame over three frame lengths:

    P = (2 E_hold + E_load) / (3 T_frame)

analog_mw is the sum over the blocks below. The bench fails if a judged frame has a upd pulse where its
word holds (or none where it loads), if a judged frame has other than eight reference and eight leaf
rising edges at the receiver inputs, if the leaf phase moves by more than 1 ps within the hold frame, or
if the leaf is more than the largest coarse step from the reference, which would mean the codes are not
where lock sits.

.. list-table:: Supplies of the power bench
   :header-rows: 1

   * - Source
     - Counted in
     - Devices
   * - vrx
     - rx_mw
     - Both receivers (rx_ref and rx_fb), with their input and output wire loads
   * - vdiv8
     - div8_mw
     - The divider with its gate, strobe and upd outputs and the ckdiv wire load
   * - vcoarse, vfine, vdrv, vtree, vpd
     - coarse_mw, fine_mw, drv_mw, tree_mw, pd_mw
     - Each block with the nets it drives, the tree including the leaf's Rs and 2 fF into rx_fb
   * - vdd directly
     - not counted
     - The reference source's leaf-buffer copy, which also charges Rs and 2 fF into rx_ref
   * - bridges
     - not counted
     - The ideal code, search and load drivers, which charge the code inputs (the controller's share)

The step is 2 ps at tt and ss and 1.5 ps at ff (the line bench's own). A 4 ps step at tt stopped with a
time step too small at 0.12 ns (build/runs/power_tt_4p).

Note that the supply ramp raises upd for a few picoseconds at about 0.08 ns, inside frame 1, so the check
for upd starts at the last warm-up frame, which must load.

.. list-table:: Power bench at 4.0 GHz (mW unless named)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, wirescale 2
   * - lock codes (coarse, fine)
     - 11, 9
     - 6, 12
     - 16, 14
     - 9, 20
   * - rx_mw
     - 0.0299
     - 0.0265
     - 0.0366
     - 0.0335
   * - div8_mw
     - 0.0308
     - 0.0266
     - 0.0374
     - 0.0360
   * - coarse_mw
     - 0.251
     - 0.129
     - 0.437
     - 0.225
   * - fine_mw
     - 0.0488
     - 0.0497
     - 0.0823
     - 0.0921
   * - drv_mw
     - 0.0199
     - 0.0181
     - 0.0225
     - 0.0204
   * - tree_mw
     - 0.116
     - 0.117
     - 0.118
     - 0.117
   * - pd_mw
     - 0.0223
     - 0.0189
     - 0.0258
     - 0.0268
   * - analog_mw (limit 2.0 at tt)
     - 0.518
     - 0.386
     - 0.760
     - 0.551
   * - hold_frame_mw, load_frame_mw
     - 0.504, 0.545
     - 0.374, 0.409
     - 0.743, 0.792
     - 0.535, 0.584
   * - leaf_phase_ps
     - -0.32
     - 1.01
     - 0.93
     - 0.44
   * - CPU s (lock decks, core)
     - 658 (147, 510)
     - 425 (120, 305)
     - 850 (188, 662)
     - 535 (114, 422)

The runs were made with the eight cores shared by four to six other runs (load average 4.6 to 6.2).

* tt: ``signoff sim signoff/itadel.toml power --corner tt`` at commit d4833fa, run folder
  ``build/runs/signoff_power_tt`` (a copy of signoff's build/signoff/itadel.sim.power).
* ss: the same with ``--corner ss`` at commit d7f7188, which judged frames 2 and 3 after two warm-up
  frames (``build/runs/signoff_power_ss``). It is valid, because frame 1 carried its upd at 0.421 ns and
  the leaf held 1.0 ps from the reference from 0.84 ns on (doc/notes/power-bench-start.md).
* ff: ``signoff sim signoff/itadel.toml power --corner ff`` at commit d4833fa
  (``build/runs/signoff_power_ff``), at a 1.5 ps step. The first ff run, at commit d7f7188, stopped on the
  leaf's distance from the reference (``build/runs/signoff_power_ff_first``).
* tt with doubled wire loads: ``make wire2 BENCH=power CORNER=tt`` at commit d4833fa
  (``build/runs/wire2_power_tt``).

The first tt run at commit 4fa95ed (``build/runs/power_tt_first``, 512 CPU s, judged frames 2 and 3)
gave the same figures to three digits: the frame energies of the hold and load frames were 1009 and
1090 fJ there and in the final run, one frame later. The row is met at tt with 0.518 mW against 2.0 mW,
and against the 0.8 mW planned for the analog blocks. The coarse line takes half of it, and it scales
with the lock code, so it is largest at ff and least at ss. The goal on the total power needs the
controller's power from the flow, which is not built, and stays pending.

The bench's cost at tt was 658 CPU s in the final run (147 s in the lock decks, 510 s in 8.25 ns of the
whole core), over the 4 CPU minutes planned for it. The core costs about 60 CPU s a simulated nanosecond
in tracking on this loaded machine, against about 35 for the line bench's search frames, because the
whole line switches every period. With three frames of start-up and two judged frames the core run
lasts 8.25 ns, and a 4 ps step does not run.

Crossings of the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench measures every block (path over codes, fine line, receivers and gate, detector offset,
noise) and runs the loop model, so it is the shortest bench that covers each block. It was run once at
each crossing that the specification's ranges allow, outside CI, with ``make crossing BENCH=model
CASE=NAME``, which runs ``signoff sim signoff/itadel.toml model`` with the settings below and copies
signoff's folder to ``build/runs/crossing_model_NAME``. The eight cores were shared by four to six other
runs.

.. list-table::
   :header-rows: 1

   * - CASE
     - Settings
   * - ss_cold
     - ``--corner ss --at temp=-40 --at vdd=0.665``
   * - ff_hot_low
     - ``--corner ff --at temp=125 --at vdd=0.665``
   * - ff_slow_rc
     - ``--corner ff --at rspread=1.15 --at cspread=1.15``
   * - ss_fast_rc
     - ``--corner ss --at rspread=0.85 --at cspread=0.85``

.. list-table:: Model bench at the crossings
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_slow_rc
     - ss_fast_rc
   * - coarse_0_ps, coarse_47_ps
     - 95.5, 880.0
     - 74.8, 755.3
     - 62.0, 582.6
     - 102.4, 993.2
   * - coarse_step_mean_ps, fine_step_ps
     - 16.69, 1.781
     - 14.48, 1.585
     - 11.08, 1.256
     - 18.95, 2.000
   * - rx_ps, gate_ps
     - 17.37, 10.69
     - 13.86, 9.71
     - 11.49, 7.74
     - 18.70, 12.35
   * - offset_ps
     - 0.119
     - -0.272
     - -0.039
     - -0.351
   * - select_margin
     - 0.979
     - 0.971
     - 0.977
     - 0.974
   * - lock_cycles_2g5, lock_cycles_4g0 (limit 640)
     - 494, 473
     - 497, 495
     - 493, 494
     - 497, 496
   * - relock_cycles (limit 256)
     - 123
     - 144
     - 123
     - 123
   * - freq_step_relock_cycles, jitter_peaking_db (measured only)
     - 620, 0.601
     - 620, 1.216
     - 620, 0.013
     - 620, 0.729
   * - CPU s
     - 263
     - 411
     - 322
     - 315

Every block worked at every crossing, every measurement read it, and every binding row of the model bench
was met. The two stretch rows on lock within 400 cycles missed, as they do at the three corners. The
model's jitter peaking, a measured-only row, stayed within the 0.016 to 1.575 dB that the three corners
gave in the CI run of commit 636d46c.

The first run at ff_hot_low, at commit d4833fa, stopped in the path deck with seven pulses at the coarse
output for eight (``build/runs/crossing_model_ff_hot_low_first``). The deck's end was placed from the ff
stage estimate, and the last pulse was still in the line when it ended. Fast devices at a lower supply or
a higher temperature than the ff corner's now take the typical source timing (commit fed0588). The first
run at ss_fast_rc, at commit fed0588, stopped in the detector threshold search because the sense
amplifier's sample resolved after q had taken it, 0.31 ps from the threshold
(``build/runs/crossing_model_ss_fast_rc_first``). The threshold search now reads q, the output that the
controller reads (commit 970d67f). Both failures are described in doc/notes/crossing-source-timing.md.
The runs in the table are the second at those two cases. ss_cold ran at commit d4833fa and ff_slow_rc at
commit fed0588. The edges of the block measurements are read at half of signoff's supply since commit
9e175b1, so the threshold sat at 0.3325 V at ff_hot_low.

Doubled wire loads at ss
~~~~~~~~~~~~~~~~~~~~~~~~

``make wire2 BENCH=NAME CORNER=ss`` runs ``signoff sim signoff/itadel.toml NAME --corner ss --at
wirescale=2`` and copies signoff's folder to ``build/runs/wire2_NAME_ss``. The wirescale 1 columns are
earlier records of the same benches at ss.

.. list-table:: Model bench at ss
   :header-rows: 1

   * - Figure
     - wirescale 1
     - wirescale 2
   * - coarse_0_ps, coarse_47_ps
     - not recorded
     - 118.2, 1059.8
   * - coarse_step_mean_ps, fine_step_ps
     - not recorded
     - 20.03, 2.255
   * - rx_ps, gate_ps
     - not recorded
     - 22.52, 13.57
   * - offset_ps
     - not recorded
     - 0.662
   * - lock_cycles_2g5, lock_cycles_4g0 (limit 640)
     - 494, 494
     - 497, 494
   * - relock_cycles (limit 256)
     - 123
     - 123
   * - freq_step_relock_cycles, jitter_peaking_db (measured only)
     - 620, 0.018
     - 620, 0.939
   * - CPU s
     - 255
     - 291

The wirescale 1 column is the model_ss run of the section on the loop model above (block measurements of
commit f28c68e), which recorded only the model's figures. The wirescale 2 run was made at commit fed0588
with the eight cores shared by five other runs. Every row is met with doubled wire loads. The block
measurement read the receiver at 22.5 ps with doubled wire loads.

.. list-table:: Line bench at ss
   :header-rows: 1

   * - Figure
     - wirescale 1
     - wirescale 2
   * - path_min_ps (limit 200)
     - 111.1
     - 118.1
   * - path_max_ps (limit 1800)
     - 1076
     - 1130
   * - span_ps (limit 440)
     - 964.5
     - 1012
   * - coarse_step_min_ps, coarse_step_max_ps
     - not recorded
     - 20.00, 20.28
   * - fine_step_ps
     - not recorded
     - 2.332
   * - fine_cover_ratio (limit 1.0)
     - 3.35
     - 3.562
   * - CPU s
     - 811
     - 952

The wirescale 1 column is line_ss_final of the line bench's cost note (doc/notes/line-bench-cost.md), the
bench as it stands. The wirescale 2 run was made at commit 970d67f with the eight cores shared by four
to five other runs. Every row of the line bench is met with doubled wire loads, so no row goes to
signoff/pending.

The loop bench with doubled wire loads at its worst corner for the model comparison, ss
(``make wire2 BENCH=loop CORNER=ss``, about 25 CPU minutes), was not run for lack of time.

Code-step bench in sign-off
---------------------------

``python3 benches/codestep_signoff.py --corner C`` is the sign-off form of the code-step bench (bench
codestep in signoff/itadel.toml, figure codestep.min_pulse_pct). It runs benches/line.sp at 4.0 GHz, with
the real div8 loading the line through upd, twice at the corner it is given: a search run and then a
tracking run, each in its own folder (search, tracking) under the run folder. The first ckdiv rise comes
in the supply ramp (0.079 ns at tt) and the code sequence loads its second word there, so each run starts
with one frame at its first code, and that frame is the first with a loaded code.

.. list-table::
   :header-rows: 1

   * - Run
     - Mode
     - Codes, one a frame
     - Judged
   * - search
     - search
     - (11,16), (47,31), (0,16), (32,31), (6,16), (32,0)
     - The leaf pulse of the jumps 11 to 47, 47 to 0, 0 to 32 and 6 to 32 (design review R17)
   * - tracking
     - tracking
     - For each lock code c: (c,23), (c+1,24-R), (c+1,8), (c,R+7)
     - The up-handover from (c,23) and the down-handover from (c+1,8), by the controller's rule

The search run also gives the path from the reference receiver input to the leaf at the coarse codes 0, 6,
11, 32 and 47. The fine step is the change from (32,0) to (32,31) over 31 codes, and the path at fine 16
of every other coarse code is interpolated between the measured ones. The lock code at a period (250 ps and
400 ps) is the coarse code whose path at fine 16 is nearest that period, and R is the local coarse step
over the fine step, rounded. The bench uses no figure of another bench or run. The tracking run takes the
pair at the 4.0 GHz lock code first and moves to the 2.5 GHz lock code in one frame, which is not judged.
Each run ends once the last frame's edges have reached the leaf; the tracking run takes its frame timing
from the search run.

In tracking, each rising and falling leaf edge is paired with the reference edge of the same polarity at
the receiver input. Pairing starts at the last edge of the frame before each pair, with the delay
predicted from the search paths, and goes on with the delay of the edge before. An edge belongs to the
frame of its reference edge. The pulses of a handover are the high and low pulses with at least one edge
in the handover frame. The edge move of a handover is the largest distance by which one leaf edge moved
from the edge before it beyond the span from zero to the frame's net change, in fine steps. It is printed
for the open fault R15 and is not judged here. In search, each gated pulse must give exactly one leaf
pulse, whose high width is judged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - jump_A_B_pulse_pct
     - Leaf pulse of the search frame that jumps from coarse A to B, % of the period
   * - search_min_pulse_pct, search_extra_pulses
     - Narrowest of the four jumps, and leaf pulses beyond one a gated pulse
   * - fine_step_ps, lock_coarse_4g0, lock_coarse_2g5, coarse_step_4g0_ps, coarse_step_2g5_ps,
       step_ratio_4g0, step_ratio_2g5
     - Calibration from the search paths
   * - handover_A_B_pulse_pct, handover_A_B_excess_fine
     - Narrowest leaf pulse of the handover from coarse A to B, and its edge move beyond the net change
   * - tracking_min_pulse_pct, tracking_extra_pulses, tracking_missing_pulses
     - Narrowest of the four handovers, leaf edges paired with a reference edge that already has one, and
       reference edges left without one
   * - min_pulse_pct
     - The narrower of the two parts, judged against the specification's 40%; a part with an extra or
       missing pulse counts as 0
   * - cpu_s
     - CPU seconds of the two ngspice runs

The override walk of design review R36 is not part of this row in sign-off. It stays in the recorded bench
(``studies/codestep.py --only walk``), as do the full tracking sweep with fine walks and the second round
of handovers.

Runs of the sign-off bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run below is ``signoff sim signoff/itadel.toml codestep --corner C``, whose run folder is
build/signoff/itadel.sim.codestep/spec/codestep/C (signoff empties it at its next run, so the logs were
copied to build/runs/signoff_codestep_C). CPU times are the bench's own cpu_s, with a load average of
about 5 on the eight cores (five other workers' runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - jump_11_47, jump_47_0, jump_0_32, jump_6_32 pulse (%)
     - 118.2, 116.8, 118.0, 117.9
     - 125.0, 123.2, 124.9, 124.3
     - 113.5, 112.4, 113.4, 113.5
   * - fine_step_ps
     - 1.558
     - 2.086
     - 1.221
   * - lock_coarse_4g0, lock_coarse_2g5
     - 10, 21
     - 6, 13
     - 16, 29
   * - coarse_step_4g0_ps, coarse_step_2g5_ps
     - 14.34, 14.25
     - 19.30, 19.08
     - 10.96, 10.96
   * - step_ratio_4g0, step_ratio_2g5
     - 9, 9
     - 9, 9
     - 9, 9
   * - Up-handover at the 4.0 GHz lock code: pulse (%), edge move (fine steps)
     - 49.28, 0.76
     - 49.45, 0.60
     - 45.61, 0.60
   * - Down-handover at the 4.0 GHz lock code
     - 49.18, 0.41
     - 49.58, 0.34
     - 45.10, 8.81
   * - Up-handover at the 2.5 GHz lock code
     - 49.01, 1.40
     - 42.70, 9.08
     - 48.76, 0.82
   * - Down-handover at the 2.5 GHz lock code
     - 49.00, 0.18
     - 42.58, 7.93
     - 48.88, 0.33
   * - search and tracking extra and missing pulses
     - 0
     - 0
     - 0
   * - min_pulse_pct (at least 40)
     - 49.00
     - 42.58
     - 45.10
   * - cpu_s
     - 1,765
     - 1,456
     - 2,189

Every jump gave one leaf pulse, wider than the period, at every corner. The handovers kept every pulse
above 42% of the period. The narrowest pulses lie where a handover split over two edges (R15): at ss at the
2.5 GHz lock code, where the up-handover from (13,23) and the down-handover from (14,8) moved one leaf edge
by 9.1 and 7.9 fine steps beyond the net change, and at ff at the 4.0 GHz lock code, where the
down-handover from (17,8) moved one edge by 8.8 fine steps. The other handovers stayed within 1.4 fine
steps. These splits are the open fault R15 (doc/notes/handover-edge-alignment.md) and are not judged by
this row. The lock codes differ from those of the recorded bench at ss (6 against 5 at 4.0 GHz) because
they come from this bench's own paths and not from the line bench's mean step.

The bench's cost is over its line. At ss it took 1,456 CPU seconds (24.3 minutes) against the 12 minutes
asked of it and the hard line of 20, and 2,189 seconds (36.5 minutes) at ff. The sequence is already the shortest that
covers the four jumps and the four handovers: 14 frames of eight reference cycles (2 ns) in two runs,
each run with one lead frame of about 1.4 ns and a tail of under 1 ns, about 28.6 ns in all at tt. The
deck costs 50 to 75 CPU seconds a nanosecond with this load (tt took 1,765 seconds), and most of its time
steps sit at the step limit (86% in the search run at tt), so only a larger step would save much, and the larger
steps failed (below). The row cannot be judged with fewer frames, so the cost is listed in
signoff/pending.

Development runs at tt, made before the bench took its present form (run folders under build/runs, load
average about 5 on the eight cores):

- probe_tt: benches/line.sp through ``benches.line.run_frames`` with the search words (0,0), (11,16),
  (47,31), (0,16), (32,0), (6,16), (32,31), 17 ns at the 2 ps step, 807 CPU seconds. The ckdiv crossing in
  the supply ramp came at 0.079 ns and the divider's first ckdiv rise at 1.387 ns. The gated pulse after
  the ramp read a path of 260 ps, that of (11,16) and not of (0,0), so the second word is loaded in the
  first frame. 86% of the time steps were at the 2 ps limit.
- codestep_signoff_tt_4p and codestep_signoff_tt_3p: the bench with the step limit at 4 ps and at 3 ps
  (an option since removed). At 4 ps ngspice stopped at 0.12 ns with a time step too small. At 3 ps it
  reported a singular matrix at node xcore.xcoarse.x9.nlftn#t and stopped at 9.2 ns with a time step too
  small. The bench keeps the line bench's step (2 ps, 1.5 ps at ff).
- codestep_signoff_tt, first version of the search measurement: the gated glitches of the supply ramp
  (0.112 and 0.180 ns) were counted as extra pulses and gave the first frame's path, so the calibration
  stopped the bench. The first frame now counts only its last gated pulse. Measured again with that change,
  the same search waveforms gave jump pulses of 118.2, 116.8, 118.0 and 117.9%, lock codes 10 and 21, ratio
  9 and a fine step of 1.558 ps. A tracking run on those codes, made by a development script that is not
  committed (folder tracking of the same run, 791 CPU seconds), gave handover pulses of 49.28, 49.18, 49.01
  and 49.00% from 10 to 11, 11 to 10, 21 to 22 and 22 to 21, edge moves of 0.76, 0.41, 1.40 and 0.18 fine
  steps, and no extra or missing edge.

Not run: the bench at ss with doubled wire loads and the crossings (ss at -40 C and 0.665 V, ff at 125 C
and 0.665 V, ff and ss with rspread and cspread at 1.15 and 0.85), for lack of time; each run costs about
25 to 35 CPU minutes on one core.

Code-step row on the trimmed driver
-----------------------------------

``make codesteprow CORNER=ss`` at commit 5ab1d18, after the driver's first inverter went to 7 p and 5 n fins
(run folder build/runs/codesteprow_ss, 982 CPU s with the eight cores shared with a CI run). The driver is
about 1.5 ps slower at ss, so the 4.0 GHz lock code moved from coarse 6 to coarse 5, and the handovers at
both lock codes now split, as R15 gives for coarse 5 and 13 at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lock codes at 4.0 and 2.5 GHz, step ratio
     - 5 and 13, 9
   * - Search jumps 11 to 47, 47 to 0, 0 to 32, 6 to 32 (%)
     - 122.9, 121.5, 122.8, 123.1
   * - Handover 5 to 6 and back: pulse (%), edge move beyond the net change (fine steps)
     - 44.72, 8.53 and 40.72, 7.96
   * - Handover 13 to 14 and back: pulse (%), edge move (fine steps)
     - 44.49, 8.77 and 41.08, 7.67
   * - min_pulse_pct
     - 40.72

The row still holds at ss, with 0.72 points of margin against 2.58 before the trim.

At tt and ff the bench was then run at commit 18cb4ba with the trimmed driver, through a scratch script
that is not committed and that calls the bench's own main with the bench's own step (2 ps at tt, 1.5 ps
at ff) and no other option (run folders build/runs/cs_tt_2p and build/runs/cs_ff_1.5p, with one to six
other simulations on the eight cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - Lock codes at 4.0 and 2.5 GHz, step ratio
     - 10 and 21, 9
     - 16 and 29, 9
   * - fine_step_ps
     - 1.585
     - 1.240
   * - Search jumps 11 to 47, 47 to 0, 0 to 32, 6 to 32 (%)
     - 116.7, 115.6, 116.6, 117.0
     - 112.4, 111.5, 112.3, 112.8
   * - Up-handover and down-handover at the 4.0 GHz lock code: pulse (%), edge move (fine steps)
     - 48.75, 0.76 and 48.96, 0.40
     - 46.55, 0.60 and 45.91, 8.80
   * - Up-handover and down-handover at the 2.5 GHz lock code
     - 49.26, 1.39 and 48.90, 0.17
     - 49.66, 0.79 and 49.52, 0.44
   * - Extra and missing pulses
     - 0
     - 0
   * - min_pulse_pct (at least 40)
     - 48.75
     - 45.91
   * - cpu_s
     - 927
     - 1,199

With the ss run above, the row is met at tt, ss and ff on the trimmed driver: 48.75, 40.72 and 45.91%. At ff
the down-handover from (17,8) still moves one edge by 8.8 fine steps (R15).

Code-step row with both parities
--------------------------------

The code-step row's bench (benches/codestep_signoff.py) hands over on both sides of each lock code c, from
c-1 to c and back and from c to c+1 and back, so both parities of the turn unit are passed at every lock
code. Each pair of neighbouring coarse codes l and l+1 takes the four frames used before, (l,23),
(l+1,24-R), (l+1,8) and (l,R+7), with R the step ratio at its lock code. The pairs run in order of coarse
code in one tracking run of 16 frames, and a pair shared by two lock codes is run once. The step from one
pair to the next is made in one frame and is not judged. The search run is unchanged. Besides the figures
of each handover, the bench prints the coarse codes of the handover with the narrowest pulse
(tracking_min_from_coarse, tracking_min_to_coarse) and the largest single-edge move beyond the net change
over all handovers (edge_move_fine_steps). A lock code of 0 or 47 stops the bench with an error, because
one of its sides does not exist.

The four runs were made side by side at commit 08078c5 with

.. code-block:: sh

   make codesteprow CORNER=tt
   make codesteprow CORNER=ss
   make codesteprow CORNER=ff
   make codesteprow CORNER=ss WIRESCALE=2

in the run folders build/runs/codesteprow_tt, codesteprow_ss, codesteprow_ff and codesteprow_ss_w2. The
load average on the eight cores was 8 to 12 for the first 30 minutes and about 4 after that. Each
handover cell gives the leaf pulse in percent of the period and the edge move beyond the net change in
fine steps.

.. list-table:: Code-step row with both parities at 4.0 GHz, commit 08078c5
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, doubled wire loads
   * - Lock codes at 4.0 and 2.5 GHz, step ratio
     - 10 and 21, 9
     - 5 and 13, 9
     - 16 and 29, 9
     - 5 and 12, 8
   * - fine_step_ps
     - 1.585
     - 2.128
     - 1.240
     - 2.370
   * - Search jumps 11 to 47, 47 to 0, 0 to 32, 6 to 32 (%)
     - 116.7, 115.6, 116.6, 117.0
     - 122.9, 121.5, 122.8, 123.1
     - 112.4, 111.5, 112.3, 112.8
     - 128.6, 127.0, 128.4, 128.9
   * - 4.0 GHz lock code, c-1 to c
     - 9 to 10: 45.52, 8.64
     - 4 to 5: 47.87, 0.52
     - 15 to 16: 46.24, 8.55
     - 4 to 5: 47.59, 0.48
   * - 4.0 GHz lock code, c to c-1
     - 10 to 9: 43.85, 7.67
     - 5 to 4: 48.01, 0.27
     - 16 to 15: 45.57, 7.48
     - 5 to 4: 48.07, 0.24
   * - 4.0 GHz lock code, c to c+1
     - 10 to 11: 48.73, 0.80
     - 5 to 6: 44.70, 8.54
     - 16 to 17: 46.55, 8.67
     - 5 to 6: 44.88, 7.68
   * - 4.0 GHz lock code, c+1 to c
     - 11 to 10: 48.96, 0.40
     - 6 to 5: 40.72, 7.96
     - 17 to 16: 45.91, 8.80
     - 6 to 5: 40.40, 7.00
   * - 2.5 GHz lock code, c-1 to c
     - 20 to 21: 48.98, 0.75
     - 12 to 13: 44.88, 8.63
     - 28 to 29: 49.55, 0.86
     - 11 to 12: 44.85, 7.72
   * - 2.5 GHz lock code, c to c-1
     - 21 to 20: 49.12, 0.23
     - 13 to 12: 36.63, 7.63
     - 29 to 28: 49.76, 0.22
     - 12 to 11: 40.69, 6.86
   * - 2.5 GHz lock code, c to c+1
     - 21 to 22: 49.26, 1.38
     - 13 to 14: 44.49, 8.77
     - 29 to 30: 49.65, 0.79
     - 12 to 13: 47.42, 0.82
   * - 2.5 GHz lock code, c+1 to c
     - 22 to 21: 48.90, 0.17
     - 14 to 13: 41.08, 7.67
     - 30 to 29: 49.52, 0.44
     - 13 to 12: 48.01, 0.39
   * - Extra and missing pulses, search and tracking
     - 0
     - 0
     - 0
     - 0
   * - min_pulse_pct (at least 40), from the handover
     - 43.85, 10 to 9
     - 36.63, 13 to 12
     - 45.57, 16 to 15
     - 40.40, 6 to 5
   * - edge_move_fine_steps
     - 8.64
     - 8.77
     - 8.80
     - 7.72
   * - cpu_s
     - 1,975
     - 1,896
     - 2,503
     - 1,827

The row is missed at ss. The down-handover from (13,8) to (12,16) split over two edges and left a leaf
pulse of 36.63%, close to the 36.59% that the recorded bench gave for the pair 12 and 13 with a step
ratio of 8 (design review R39). The row is met at tt (43.85%), at ff (45.57%) and at ss with doubled wire
loads (40.40%, by 0.40 point). Every narrowest pulse comes from a handover that moved one edge by 7.0 to 7.7
fine steps beyond the net change (R15). Of the pairs below the lock codes, which were not run before, 9
and 10 at tt, 15 and 16 at ff, 12 and 13 at ss and 11 and 12 at ss with doubled wire loads split. Those at
the other lock code (20 and 21 at tt, 28 and 29 at ff, 4 and 5 at ss with either wire load) did not.

At ff the up-handover from (16,23) moved one edge by 8.67 fine steps, where the run with one pair a lock code
read 0.60 for the same codes (Code-step row on the trimmed driver). In that run (16,23) was the first code
after the supply ramp. Here it was reached from (15,16) by a coarse step of one in a single frame. Whether a
handover splits can therefore depend on the code before its first frame. The pulse was 46.55% in both runs.

The bench's cost roughly doubled against the runs with one pair a lock code (927, 982 and 1,199 CPU s at
tt, ss and ff), from 14 to 22 frames in its two runs and the heavier load. It is over the 20-minute line at
every corner, and most of all at ff (2,503 s, 41.7 minutes).

Code-step bench: shorter steps
------------------------------

These runs at commit 18cb4ba tried to bring the code-step row's bench under its CPU line
(doc/notes/codestep-cost.md). Each is the bench's own main, called by a scratch script that is not
committed, with the maximum step and the ngspice options of the row below in place of the bench's own;
run folders build/runs/cs_CORNER_STEP_OPTIONS, removed once read. The eight cores carried one to eight
other simulations.

.. list-table::
   :header-rows: 1

   * - Corner, step
     - Options over trap and KLU
     - Outcome
   * - tt 3 ps, tt 4 ps
     - rshunt=1e10
     - singular matrix at xcore.xfine.xload15.ncapn#di (3 ps, 9.2 ns) and xcore.xcoarse.x18.nlftp#t (4 ps,
       0.14 ns), then a time step too small
   * - ff 2 ps, ff 3 ps
     - rshunt=1e10
     - time step too small at 0.13 ns (node xcore.rxin_ref) and at 0.10 ns (no node given)
   * - tt 3 ps, tt 4 ps, ff 2 ps, ff 3 ps
     - method=gear
     - singular matrix at internal or select nodes of the coarse and fine lines, at 2.5 ns (tt 3 ps), 0.13 ns
       (tt 4 ps), 2.2 ns in the tracking run (ff 2 ps) and 0.12 ns (ff 3 ps)
   * - tt 4 ps
     - gmin=1e-10; rshunt=1e8; pivtol=1e-20 with pivrel=1e-6
     - each stopped at 0.14 ns, on a singular matrix or a time step too small at xcore.xrx_ref.inverted
   * - tt 3 ps, ff 2 ps
     - gmin=1e-10 with rshunt=1e8
     - singular matrix, at 2.5 ns (tt) and 0.13 ns (ff)
   * - tt 3 ps
     - itl4=40
     - singular matrix at xcore.xcoarse.x10.de_x, 9.2 ns
   * - tt 4 ps, ff 2 ps
     - itl4=40 with rshunt=1e9
     - singular matrix at 0.14 ns (tt); time step too small at 0.13 ns, node ref (ff)
   * - ff 1.8, 2.5 and 3 ps
     - itl4=40 with rshunt=1e9
     - time step too small at 2.4 ns (node xcore.xrx_ref.inverted), singular matrix at 0.10 and 0.11 ns
   * - ss 3 ps
     - itl4=40 with rshunt=1e9
     - search run done (lock codes 5 and 13, ratio 9 at both), then stopped by hand in the tracking run
       to free a core
   * - tt 3 ps
     - itl4=40 with rshunt=1e9
     - ran through: 687 CPU s against 927 s at 2 ps; jumps 116.8, 115.7, 116.6 and 117.1%; fine step 1.578
       against 1.585 ps; coarse step at the 2.5 GHz lock 14.35 against 14.25 ps and that lock code 20
       against 21; min_pulse_pct 48.78 against 48.75%

Only tt took a larger step, and ff, the costliest corner, takes none above 1.5 ps, so the bench keeps its
steps and stays out of the sign-off. The duty bench's reference deck (source, leaf buffer copy and receiver)
also stopped at 2 ps at ff, with trap and with gear alike, on a time step too small at 0.157 ns at node
ref (build/runs/duty_ff_2p_gear), so the duty bench keeps 1.5 ps at ff as well.

Duty bench with one measured pulse
----------------------------------

Two seeds were run with a long stop through a scratch script that is not committed and that calls the
bench's own reference_width and simulate functions (run folders build/runs/duty_pulses_ss_1 and
build/runs/duty_pulses_tt_6, commit 18cb4ba, one to six other simulations on the eight cores). The duty of
each leaf pulse, high time over the period:

.. list-table::
   :header-rows: 1

   * - Run
     - Pulses 1 to 6 (%)
     - CPU s
   * - ss, seed 1, 3 ps step
     - 50.940, 51.659, 51.660, 51.661, 51.663, 51.662
     - 80
   * - tt, seed 6, 2 ps step
     - 49.110, 49.193, 49.196, 49.197, 49.196, 49.196
     - 87

The first pulse reads 0.7 and 0.1 points low, as the bench already knew, and the second to sixth lie within
0.004 points. The bench's runs of the chain now take the second pulse alone and stop 0.6 period after its
rise (CHAIN_CYCLES in benches/duty.py), a period sooner than with two pulses; the reference runs keep two
pulses and their steadiness check. Before the change, ``make duty CORNER=ff`` with two pulses (run folder
build/runs/duty_ff, one to five other simulations) read 52.02 and 48.66% in 724 CPU s.

With the bench in signoff/itadel.toml, ``signoff sim signoff/itadel.toml duty --corner C --out
build/signoff/duty3_C`` (run folders build/signoff/duty3_C/spec/duty/C, on the code of commit 2abbd63,
four to six other simulations on the eight cores) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Path, seed 1 (ps)
     - Mean (%)
     - Sigma (points)
     - duty_lo_pct
     - duty_hi_pct
     - CPU s
   * - tt
     - 2
     - 798.6
     - 50.28
     - 0.779
     - 47.94
     - 52.62
     - 607
   * - ss
     - 3
     - 1,079
     - 49.99
     - 1.137
     - 46.58
     - 53.40
     - 527
   * - ff
     - 1.5
     - 613
     - 50.34
     - 0.560
     - 48.66
     - 52.02
     - 677
   * - ss, wirescale 2 (``--at wirescale=2``, duty3_ss_ws2)
     - 3
     - 1,134
     - 50.25
     - 1.298
     - 46.36
     - 54.14
     - 555

Every seed reads the figure of the two-pulse runs within 0.01 point (seeds at ss: 51.66, 49.47, 50.29,
49.49, 49.85, 48.47, 50.13, 50.65, 51.61 and 48.31%). Against the two-pulse runs on a machine with four to
six other simulations the CPU time fell from 863 to 607 s at tt and from 1,027 to 527 s at ss, part of it
from the load.

Crossings of the duty, offset, line and loop benches
----------------------------------------------------

Each run is ``signoff sim signoff/itadel.toml BENCH --corner C --at ... --out
build/signoff/cross_BENCH_CASE`` on the code of commit 2abbd63 (the offset runs on that of 18cb4ba, which
differs only in the duty bench and the path deck's warm-up), with the run folders under build/signoff/cross_BENCH_CASE/spec.
CASE is ss_cold (ss, 0.665 V, -40 C), ff_hot_low (ff, 0.665 V, 125 C), ff_slow_rc (ff, rspread and
cspread 1.15) and ss_fast_rc (ss, rspread and cspread 0.85). Four to eight simulations shared the eight
cores.

.. list-table:: Duty bench at the crossings
   :header-rows: 1

   * - Case
     - Step (ps)
     - Path, seed 1 (ps)
     - Mean (%)
     - Sigma (points)
     - duty_lo_pct
     - duty_hi_pct
     - CPU s
   * - ss_cold
     - 2
     - 934.6
     - 50.04
     - 1.078
     - 46.80
     - 53.27
     - 958
   * - ff_hot_low
     - 1.5
     - 804.5
     - 50.30
     - 0.799
     - 47.90
     - 52.70
     - 831
   * - ff_slow_rc
     - 1.5
     - 622.9
     - 50.26
     - 0.564
     - 48.56
     - 51.95
     - 654
   * - ss_fast_rc
     - 3
     - 1,058
     - 50.39
     - 1.117
     - 47.04
     - 53.74
     - 545

At ss_cold seed 5 stopped with a time step too small at 3 ps, and the bench ran again from the start at 2 ps
as it is built to, so its CPU time holds both.

.. list-table:: Offset bench at the crossings
   :header-rows: 1

   * - Case
     - Offset mean (ps)
     - Sigma (ps)
     - Largest fine step (ps)
     - static_error_lo_ps
     - static_error_hi_ps
     - CPU s
   * - ff_hot_low
     - -0.493
     - 0.496
     - 1.851
     - -2.906
     - 1.921
     - 383
   * - ff_slow_rc
     - -0.221
     - 0.395
     - 1.383
     - -2.096
     - 1.654
     - 388
   * - ss_fast_rc
     - -0.614
     - 0.729
     - 2.404
     - -4.004
     - 2.776
     - 386

.. list-table:: Line bench at the crossings
   :header-rows: 1

   * - Case
     - path_min_ps
     - path_max_ps
     - span_ps
     - fine_step_ps
     - fine_cover_ratio
     - CPU s
   * - ss_cold
     - 96.61
     - 936.9
     - 840.3
     - 1.802
     - 3.174
     - 217
   * - ff_hot_low
     - 75.93
     - 805.2
     - 729.3
     - 1.601
     - 3.268
     - 307
   * - ff_slow_rc
     - 62.76
     - 622.3
     - 559.6
     - 1.270
     - 3.393
     - 253
   * - ss_fast_rc
     - 103.9
     - 1,057
     - 953.5
     - 2.052
     - 3.248
     - 214

.. list-table:: Loop bench at the crossings
   :header-rows: 1

   * - Case
     - lock_error_ps (within 10)
     - Latency, transistors and model (frames)
     - Moves, transistors (ps)
     - Moves, model (ps)
     - step_error_pct (at most 20)
     - CPU s
   * - ss_cold
     - 0.295
     - 5, 5
     - -1.789, -1.958
     - -1.801, -1.944
     - 0.69
     - 875
   * - ff_hot_low
     - 0.380
     - 5, 5
     - -1.530, -1.816
     - -1.537, -1.809
     - 0.47
     - 1,129
   * - ff_slow_rc
     - 0.271
     - 5, 5
     - -1.261, -1.345
     - -1.291, -1.357
     - 2.29
     - 1,140
   * - ss_fast_rc
     - -0.732
     - 5, 5
     - -1.889, -2.322
     - -1.922, -2.295
     - 1.75
     - 875


Every row that was run is met at every crossing. The code-step bench was run at none: signoff sets a
crossing's supply and temperature only for the benches in its configuration, and that bench is held out of
it (design review C22).

Doubled wire loads after the second warm-up pulse
-------------------------------------------------

``make wire2 BENCH=loop CORNER=ss`` at commit 18cb4ba stopped with "7 pulses left the gate for 8 codes" in
the block deck of the path (copy in build/runs/wire2_loop_ss_fail1), and ``make wire2 BENCH=model
CORNER=ss`` the same (build/runs/wire2_model_ss_fail1). The reference receiver's output rose at 394.5,
755.0 and 1,115.6 ps, and the div8 gate passed nothing until the third: one warm-up pulse and the first
measured code's pulse were held back while the gate's mode flip-flops came up, which design review C16
gives as two pulses at ss with doubled wire loads. The deck now runs two warm-up pulses (WARMUP in
itadel/blocks.py, commit 2abbd63), for about 0.36 ns more of each path deck. With it, on that commit's
code:

- ``make wire2 BENCH=model CORNER=ss`` (build/runs/wire2_model_ss, 193 CPU s): receiver 22.52 ps, gate
  13.57 ps, mean coarse step 20.04 ps, fine step 2.302 ps, detector offset 0.662 ps; lock_cycles_2g5 497,
  lock_cycles_4g0 496, relock 144, freq_step_relock 644 and jitter_peaking 1.894 dB, every row met.
- ``make wire2 BENCH=loop CORNER=ss`` (build/runs/wire2_loop_ss, 867 CPU s: blocks 202, settle 18, step
  646): lock_error_ps 0.681 (peak to peak 3.20), latency 5 frames on transistors and in the model, moves
  2.944 and 2.402 ps against the model's 2.660 and 2.193 ps, step_error_pct 10.69 (13.39 at wirescale 1 in
  the CI run of commit e9dfde8); lock_tt, lock_corners and model_agreement met.
- ``signoff sim signoff/itadel.toml model --corner tt`` and ``--corner ff`` (build/signoff/chk_model_C)
  gave the CI run's figures again: lock cycles 497 and 495 at tt, 496 and 473 at ff, relock 144 and 123.
- ``signoff sim signoff/itadel.toml power --corner tt`` (build/signoff/chk_power_tt, 399 CPU s) read
  analog_mw 0.5147, as in that CI run.

The line bench at ff, the span's worst corner, ran with doubled wire loads before the change (``make wire2
BENCH=line CORNER=ff`` at commit 18cb4ba, build/runs/wire2_line_ff, 222 CPU s): path_min_ps 61.11,
path_max_ps 631.5, span_ps 570.4, coarse steps 11.54 to 11.67 ps, fine step 1.346 ps and fine_cover_ratio
3.472, against 58.69, 612.4, 553.7, 1.234 ps and 3.312 at wirescale 1 in the CI run of commit e9dfde8.

``make codesteprow CORNER=ss WIRESCALE=2`` at commit 18cb4ba, whose code-step bench is that of
2abbd63 (build/runs/codesteprow_ss_w2, 882 CPU s with four to eight other simulations) read lock codes 5
and 12 with a ratio of 8 at both, search jumps of 127.0
to 128.9%, the handovers at coarse 5 to 6 and back at 44.91 and 40.40% with single-edge moves of 7.65 and
7.00 fine steps (R15), those at coarse 12 to 13 and back at 47.42 and 48.01% (0.82 and 0.39 fine steps),
no extra or missing pulse, and min_pulse_pct 40.40, met by 0.40 point.

Duty bench by block
-------------------

``python3 benches/duty.py --corner ss --blocks B --run build/runs/duty_ss_B`` at commit d97b522, the runs of
``make dutyblocks CORNER=ss`` made side by side, puts the seeds' threshold draws on one block of the chain
alone (each seed draws every device in the same order, so a block keeps the values it has in the whole-chain
run). The six runs shared the eight cores with nothing else.

.. list-table:: Duty at ss, 10 seeds, mismatch on one block
   :header-rows: 1

   * - Block
     - Mean (%)
     - Sigma (points)
     - Mean less 3 sigma (%)
     - Mean plus 3 sigma (%)
     - CPU s
   * - rx (reference receiver)
     - 50.44
     - 0.286
     - 49.59
     - 51.30
     - 516
   * - div8 (gate)
     - 50.52
     - 0.152
     - 50.06
     - 50.98
     - 508
   * - coarse
     - 50.12
     - 1.089
     - 46.85
     - 53.39
     - 504
   * - fine
     - 50.51
     - 0.471
     - 49.10
     - 51.93
     - 507
   * - drv
     - 50.35
     - 0.583
     - 48.60
     - 52.10
     - 522
   * - tree
     - 50.43
     - 0.164
     - 49.93
     - 50.92
     - 488
   * - whole chain (duty3_ss, above)
     - 49.99
     - 1.137
     - 46.58
     - 53.40
     -

The coarse line carries most of the spread: alone it gives a sigma of 1.09 points against 1.14 for the whole
chain, since its 48 units each add their own rise and fall mismatch to the pulse. The driver and the fine
line follow. The block variances add to 1.88 square points against 1.29 for the whole chain; with ten seeds
a sample variance lies within about half to twice its true value, so the two agree within what the seed
count can tell.

Duty bench over 40 seeds
------------------------

``make duty40 CORNER=ss`` and ``make duty40 CORNER=ss WIRESCALE=2`` were run at commit 43d92e6, whose duty
bench, cells and netlists are those of 79636b0 with the trimmed driver. Each runs benches/duty.py over
seeds 1 to 20 and over seeds 21 to 40 in two processes, and studies/duty_seeds.py then gives the spread of
all 40 seeds and of seeds 1 to 10, which are the sign-off bench's own. The run folders are
build/runs/duty40_ss_1to20, duty40_ss_21to40, duty40_ss_w2_1to20 and duty40_ss_w2_21to40, and the outputs
build/duty40_ss.txt and build/duty40_ss_w2.txt with the halves beside them. The four processes ran side
by side for 30 minutes of wall time with a load average of 8 to 12 on the eight cores. Every run kept the
3 ps step, and the reference read 49.99% at the receiver input.

.. list-table:: Duty at ss, code (47,31), 4.0 GHz, trimmed driver
   :header-rows: 1

   * - Case
     - Seeds
     - Mean (%)
     - Sigma (points)
     - Mean less 3 sigma (%)
     - Mean plus 3 sigma (%)
     - CPU s
   * - ss
     - 1 to 40
     - 50.22
     - 1.686
     - 45.16
     - 55.28
     - 2,799
   * - ss
     - 1 to 10
     - 49.99
     - 1.137
     - 46.58
     - 53.40
     -
   * - ss, doubled wire loads
     - 1 to 40
     - 50.49
     - 1.983
     - 44.54
     - 56.44
     - 2,763
   * - ss, doubled wire loads
     - 1 to 10
     - 50.25
     - 1.299
     - 46.35
     - 54.15
     -

Seeds 1 to 10 read the sign-off run duty3_ss (Duty bench with one measured pulse) seed for seed. With
doubled wire loads their spread lies within 0.01 point of that of duty3_ss_ws2, and each seed reads 0.01
point below the two-pulse run duty2_ss_ws2 (Reference at 50% and driver trim).

With 40 seeds the sigma at ss is 1.48 times the ten-seed figure, and the mean plus three sigma, 55.28%,
misses duty_high (at most 55%) by 0.28 point, while duty_low is met by 0.16 point. With doubled wire loads
the sigma is 1.53 times the ten-seed figure, and both rows miss (56.44% and 44.54%). The 90% interval of
the 40-seed sigma at ss is 1.43 to 2.08 points, so even at its lower end the mean plus three sigma is
54.5%. The root sum of squares of the single-block runs (Duty bench by block) comes from seeds 1 to 10 as
well, and its 1.37 points is also under the 40-seed figure.

.. list-table:: Duty at ss by ten seeds
   :header-rows: 1

   * - Seeds
     - Mean (%), ss
     - Sigma (points), ss
     - Mean plus 3 sigma (%), ss
     - Mean (%), doubled wire loads
     - Sigma (points), doubled wire loads
     - Mean plus 3 sigma (%), doubled wire loads
   * - 1 to 10
     - 49.99
     - 1.137
     - 53.40
     - 50.25
     - 1.299
     - 54.15
   * - 11 to 20
     - 49.92
     - 2.205
     - 56.53
     - 50.12
     - 2.616
     - 57.97
   * - 21 to 30
     - 50.46
     - 1.654
     - 55.43
     - 50.76
     - 1.923
     - 56.53
   * - 31 to 40
     - 50.51
     - 1.761
     - 55.79
     - 50.84
     - 2.090
     - 57.11

Seeds 1 to 10 have the narrowest spread of the four sets at both wire loads, and each other set alone
misses duty_high at ss. A ten-seed sigma as low as 1.137 points comes about once in ten draws when the
sigma is 1.69 (chi-square with nine degrees of freedom), so the sign-off's pass rests on a lucky set of
seeds and not on a fault of the bench. Seeds 11 to 40 read 51.29, 48.64, 53.42, 48.27, 47.61, 47.52,
52.46, 52.20, 49.33, 48.44, 48.54, 48.54, 50.38, 52.09, 51.37, 49.89, 50.71, 48.67, 53.63, 50.82, 51.78,
48.62, 52.04, 51.83, 49.88, 50.58, 49.82, 48.77, 53.57 and 48.19% at ss.

The sign-off bench took 8.5 to 10.1 CPU minutes for its ten seeds in the CI run of commit f8d253e, about
one minute a seed at ff, its costliest corner, against a line of 20 minutes. It can therefore take seeds 1
to 18 (about 18.2 minutes at ff at that rate) and stay within its line. At 18 seeds the rows at ss would
read 44.80% and 55.35% from these runs, and 44.10% and 56.54% with doubled wire loads, all four misses.
More seeds let the sign-off show the miss, but they do not meet the rows, which need less mismatch in the
chain, mostly in the coarse line. The sign-off bench and its ten seeds were not changed in these runs.

Coarse tables at ff and at ss with doubled wire loads
-----------------------------------------------------

``python3 studies/table.py --corner C --part low|high [--wirescale 2] --run build/runs/table_C_PART`` at commit
f02a70b, the four halves side by side with no other runs on the machine, about 27 and 31 minutes of wall time
for ss with doubled wire loads and 49 and 56 minutes for ff (the bench prints no CPU time). The raw lines
replace the stand-ins in tests/cases/path_tables (table_ff_*.out and table_ss_w2_*.out), each naming its run.
The halves agree at coarse 24 within 0.07 ps (ss with doubled wire loads, 599.66 and 599.60 ps).

.. list-table::
   :header-rows: 1

   * - Table
     - Path at (0,0) (ps)
     - Path at (47,0) (ps)
     - Coarse step from even and odd codes (ps)
     - Path at (24,31) less (24,0) (ps)
   * - ss, wirescale 2, measured
     - 119.7
     - 1,059.7
     - 20.3 and 19.7
     - 73.8
   * - ss, wirescale 2, stand-in it replaces
     - 132.3
     -
     - 17.4 and 19.0
     -
   * - ff, measured
     - 58.8
     - 573.7
     - 11.3 and 10.7
     - 38.6
   * - ff, stand-in it replaces
     - 63.3
     -
     - 10.6 and 11.3
     -

``python3 tb/run_logic.py`` with the ss table alone measured gave failed_checks 2 (drift_tt_2g5 with one
handover 3.17 ps off against 2.51, drift_ff_4g0 with 2.25 ps against 2.01) on tables that had not changed,
and with both measured failed_checks 0, listed_misses 0 and scenarios_run 50, worst handovers 1.96, 3.14,
1.87 and 2.75 ps at tt, ss, ff and ss with doubled wire loads. The bench's noise comes from one seed for the
whole run (doc/notes/logic-bench-shared-noise.md), so these checks pass or fail with the draw.

Controller repairs in the logic bench
-------------------------------------

The controller of commit 8bb73fe measures the ratio in every search that can (R32), learns it from the
settled dither with the first decision after a handover skipped and the drift taken out (R33, C24), holds
restarts under freeze (R34), changes its outputs only just after a ckdiv edge in reset too (R35) and walks
with coarse and fine never moving one way in a frame (R36). ``python3 tb/run_logic.py`` ran it on the four
measured tables with the noise seeded by scenario and table (C23), in about 26 s of one core: failed_checks
0, listed_misses 2, scenarios_run 77, reset_unknown_bits 0. The figures by table are in tb/README.md,
Results.

The same bench on the controller before the repairs (rtl/itadel_ctrl.sv of commit 2cbd497 on a copy, the
bench's calibration-below flag tied low) gave failed_checks 33: codes that moved at once on rst_n and enable
and under freeze (52 and 128 housekeeping cycles of moved codes, a restart each), 19 output changes away from
a ckdiv edge, no calibration after a low search with later handovers 7.4 to 14.0 ps off, later handovers
after RATIO written as 4 up to 4.7 to 8.6 ps off, walks whose narrowest pulse worked out from the tables was
38.96% at ss and 38.75% at ss_w2, and 36 walk frames that moved coarse and fine one way. A first version of the
repaired learning, without the drift correction, failed drift_ff_4g0 (2.27 ps against 2.01) and the fast
ratio scenarios at ff and ss_w2 (2.22 to 3.92 ps), which is C24. With a drift span of four codes the ratio
read at ff after one handover was 13 against about 11; eight codes gave the results above.

.. list-table:: Later handovers after a RATIO write (worst, ps, against two fine steps)
   :header-rows: 1

   * - Table
     - 4, 0.02 ps a frame
     - 20, 0.02 ps a frame
     - 4, 0.1 ps a frame
     - 20, 0.1 ps a frame
     - Two fine steps
   * - tt
     - 2.46
     - 1.69
     - 1.00
     - 2.78 (listed miss, C25)
     - 2.51
   * - ss
     - 2.50
     - 2.74
     - 1.53
     - 2.40
     - 3.24
   * - ff
     - 1.14
     - 1.32
     - 0.93
     - 1.53
     - 2.01
   * - ss_w2
     - 2.32
     - 2.35
     - 2.21
     - 2.48
     - 3.50

Every ratio of 20, and the ratio of 4 at 0.02 ps a frame at tt, ss and ss_w2, raised lol once and restarted
the search (C26). The planted fault tests/faults/logic_single_read.patch on a copy gave failed_checks 7.

Register writes after the register reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller of commit 50efae1 reports the register port ready in STATUS[12] and refuses a write made
before it with STATUS[13] set (R38, doc/notes/register-ready.md). ``make rtl`` (``python3 tb/run_logic.py
--run build/rtl/logic``) on that commit, in 44 s of one core: failed_checks 0, listed_misses 2 (the two of
tb/known_misses.txt), scenarios_run 85, reset_unknown_bits 0. Every summary line of the run on commit
79636b0 came out the same, and the two new ones are::

    summary register_ready RATIO: edge 1 refused, edge 2 refused, edge 3 taken, edge 4 taken
    summary register_ready OVERRIDE: edge 1 refused, edge 2 refused, edge 3 taken, edge 4 taken

.. list-table:: Writes on the Nth clk_hk edge after reg_rst_n rises (tt, 4.0 GHz, loop held by rst_n)
   :header-rows: 1

   * - Edge
     - STATUS[12] before the edge
     - STATUS after
     - RATIO written as 9
     - OVERRIDE written as 1a07
   * - 1, 2
     - 0
     - 3010
     - refused, reads 0404
     - refused, reads 2010
   * - 3, 4
     - 1
     - 1010
     - taken, reads 0909
     - taken, reads 1a07

After a refused write STATUS[13] was still set once the same write had been made again and taken, and read 0
after 2000 was written to STATUS. In every RATIO case the loop, started in tracking from the codes nearest
the target, locked in 88 reference cycles and made its first handover with a ratio of 9. In every OVERRIDE
case the codes reached 26/7 with search low.

The same eight scenarios on the controller of commit 79636b0 (rtl/itadel_ctrl.sv on a copy, ``--scenario
ready``) gave failed_checks 16: the writes on edges 1 and 2 were lost with STATUS at 0010, and STATUS[12],
which that controller does not have, read 0 before every edge. The planted fault
tests/faults/logic_single_read.patch, applied to a copy of commit 50efae1 without change, gave failed_checks 7
and listed_misses 1 (lock_4g0 ratio_tt passed). ``yosys -p "read_slang rtl/itadel_ctrl.sv; synth -top
itadel_ctrl"`` reported no warning and one flip-flop more than on 79636b0. ABC's note that one network is
combinational is printed on both.

Override walk with one edge a frame
-----------------------------------

The override walk of the code-step bench (``override_walk`` in studies/codestep.py) now follows the
controller's rule for walks. While coarse differs from its target it moves by one a frame, and fine moves
towards its target by up to four codes in that frame only if the fine move is opposite to the coarse move.
Once coarse has arrived, fine moves by up to four codes a frame. A walk from (14,20) to (4,4) therefore
takes ten coarse frames at fine 20 and then four fine frames. The four runs below were made at ss and 4.0
GHz on commit 5cf4616, one at a time:

.. code-block:: sh

   python3 studies/codestep.py --corner ss --only walk --walk 14,20:4,4 --run build/runs/walk_ss_down
   python3 studies/codestep.py --corner ss --only walk --walk 4,4:14,20 --run build/runs/walk_ss_up
   python3 studies/codestep.py --corner ss --wirescale 2 --only walk --walk 14,20:4,4 --run build/runs/walk_ss_w2_down
   python3 studies/codestep.py --corner ss --wirescale 2 --only walk --walk 4,4:14,20 --run build/runs/walk_ss_w2_up

Every run has 16 judged frames: a fine step up and back at the start code, then the 14 frames of the
walk. CPU times are the user seconds of the whole bench process, with the eight cores shared with up to
two other simulations (load average 0.3 to 3.1 over the four runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Down
     - Up
     - Down, wirescale 2
     - Up, wirescale 2
     - Limit
   * - leaf_min_pulse_pct
     - 36.08
     - 47.76
     - 39.90
     - 47.68
     - at least 40
   * - driver_min_pulse_pct
     - 36.32
     - 48.00
     - 40.15
     - 47.93
     - at least 40
   * - leaf and driver extra and missing pulses
     - 0
     - 0
     - 0
     - 0
     - 0
   * - leaf_rise_excess_ps, leaf_fall_excess_ps
     - 11.69, 1.10
     - 1.98, 1.24
     - 1.74, 0.99
     - 1.93, 1.19
     -
   * - leaf_excess_fine
     - 6.03
     - 1.17
     - 0.82
     - 1.03
     -
   * - coarse_step_ps, fine_step_ps, step_ratio
     - 19.15, 1.94, 9.87
     - 19.14, 1.69, 11.34
     - 20.00, 2.12, 9.45
     - 20.00, 1.88, 10.63
     -
   * - CPU seconds
     - 1,278
     - 1,300
     - 1,222
     - 1,307
     -

The upward walks meet the specification's 40% with a margin of about eight points, and both downward walks
miss it at the leaf. The fine step is measured from the single step at the start code, so it differs
between the two directions (fine 20 at coarse 14 against fine 4 at coarse 4).

In the downward walk with the corner's own wire loads the narrowest pulse is the high pulse of frame 6,
the coarse step from (13,20) to (12,20). The rising edge launched first in that frame reached the leaf
11.69 ps later than the edge before it, against the walk, and the next rising edge moved by -29.37 ps.
The falling edge between them had already taken the whole coarse step (-18.59 ps), so the high pulse
closed to 90.2 ps. The late edge is already 11.6 ps late at the coarse line's output
(v(xcore.coarse_out)), and fine did not change in that frame, so it comes from the coarse line. Every
other coarse step kept the high pulse at 40.38% or more.

The latch enable of unit 12 was then placed against the edges at its forward input by two tracking runs at
code 12 (commit 5cf4616, load average 1 to 2 on the eight cores, this run included):

.. code-block:: sh

   python3 studies/select_settle.py --corner ss --tracking --codes 12 --fine 20 --run build/runs/walk_phase_ss_12
   python3 studies/select_settle.py --corner ss --wirescale 2 --tracking --codes 12 --fine 20 --run build/runs/walk_phase_ss_w2_12

.. list-table::
   :header-rows: 1

   * - Run
     - upd after the edge (ps)
     - upd to the nearest edge (ps)
     - enable after the edge (ps)
     - enable to the nearest edge (ps)
     - CPU seconds
   * - walk_phase_ss_12
     - 193.9
     - 56.0
     - 225.7
     - 24.2
     - 224
   * - walk_phase_ss_w2_12
     - 201.8
     - 48.1
     - 238.3
     - 11.6
     - 204

The enable opens before a rising edge in both, and nearer to it with doubled wire loads, where the step
from 13 to 12 was clean. The enable's distance alone therefore does not explain the late edge. The
probable cause and its open points are in doc/notes/walk-step-down-pulse.md.

With doubled wire loads the step from 13 to 12 is clean, and the narrowest pulses lie at every step down
to an odd code: 40.21, 40.20, 40.08, 39.91 and 39.88% at the leaf for the steps to 13, 11, 9, 7 and 5
(39.90% at frame 13, the step from (6,20) to (5,20), is the figure above). In those frames the falling
edge takes the whole coarse step (-20.4 to -20.6 ps) before the rising edge that opens its pulse, and the
steady high pulse at the leaf is 48.2 to 48.6% of the period, so one coarse step of 8.2% of the period
leaves about 40%. At steps down to an even code the rising edge moves first and the low pulse before it
closes to 43.9%. The downward walk with the corner's own wire loads shows the same pattern at 40.38 to
40.73%.

No edge carried two coarse steps in any of the four runs, so the case of the tt walk above (one edge moving
by two coarse steps and the next coming back by one) did not recur. The largest single edge moves in the
walk frames were -19.67 ps falling and the -29.37 ps of frame 6 rising (down), +21.23 and +20.88 ps (up),
-20.58 and -19.87 ps (down with doubled wire loads) and +22.10 and +21.79 ps (up with doubled wire loads).
In the downward walks a coarse step to an even code often reached the second falling edge of the frame
rather than the first, which first moved by +0.66 to +0.96 ps. In every fine frame the leaf moved by four
fine steps on one edge with at most 1.74 ps beyond the net change.

In the downward walk with doubled wire loads the tracking frame that follows the search warm-up (frame 2,
at (14,20), not judged) gave a high pulse of 33.9% at the leaf: its first rising edge came 14.8 ps late
and the next 33.4 ps early. That frame is the change from search to tracking, not part of the walk, and
the same frame with the corner's own wire loads had no such edge.

Loop model after the controller repairs
---------------------------------------

The loop model follows the controller of commit 8bb73fe (design review R32 to R37) from commit 8fbbe61 on.
A fine search that ends under 16 above coarse 0 calibrates at the coarse code below. Ratio learning skips
the first decision after a handover and takes out the drift of the climb to it, with the controller's
widths, saturations and rounding. The accumulator's start is a six-bit sum, so a climb count of 63 starts
it at 0 rather than 32, and the model does the same. Register and rate restarts no longer take freeze as a
decision boundary. While the loop is held its codes change only at clk_div edges. In the model of
commit 8fbbe61 a start in tracking left HOLD on the first running edge, so the first decision after a
preset start came at frame 5 of ``phase_step`` in place of frame 4; from commit a8c07e3 the model follows
the controller of commit 6356b6b, which shows the preset until the second clk_div edge after the register
reset and leaves reset straight into tracking when held at its preset, and the first decision is at frame 4
again. ``freq_step_relock_cycles`` counts a loop whose lock never falls as limit + 1.

Agreement with the controller
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_model_rtl.py places rtl/itadel_ctrl.sv, behind tb/cosim_ctrl.v, in an Icarus testbench
(tests/cases/model_rtl_tb.sv) that copies the model's reference, line and detector on the model's own
timeline. The path is that of the model tests (10 ps coarse and 1 ps fine steps) with no noise. Coarse,
fine, search, load, lock and both ratios are compared after every ckdiv edge from the loop's release. The
model's freeze and override attributes are forced onto the controller's clk_div copies at the same edge.
Every case below agreed at every edge, and the file runs in about 2 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Start and stimulus
   * - search, search_cycle_5, search_lead
     - Search from reset at 2.5 and 4.0 GHz, with the loop bench's register burst or the model's default
       start
   * - preset, preset_lead, preset_unwritten_ratio
     - Preset start in tracking, with and without RATIO written
   * - low_search, low_search_13
     - Target moved by 10 and 7 ps once the coarse search ends, fine results 10 and 13, calibration at the
       code below
   * - drift_up, drift_down
     - Search, then a drift of 0.1 ps a frame across about 15 handovers
   * - ratio_4, ratio_20
     - Preset in tracking with RATIO 4 or 20 against a true ratio of 10, drift of 0.05 ps a frame
   * - walk_apart, walk_one_way, walk_in_tracking
     - Override while locked to codes that need coarse and fine in opposite directions, in the same
       direction, and from a start in tracking, then released
   * - freeze_rate
     - Locked at 4.0 GHz with the rate latched, freeze, a step to 3.8 GHz 100 edges later, and freeze
       cleared 5,000 edges after it was set

With the controller of commit 8bb73fe one start differed: presets written after a start-up clk_div edge,
as in the loop bench, where the controller showed 32/16 in search for frame 0, the preset with search high
at frame 1 and search low from frame 2. With the controller and model of commit a8c07e3 that start agrees
at every edge as well (``test_preset_written_after_a_start_up_edge``), and so do the other cases. The model
does not follow these parts of the controller:

- Register writes and their clk_hk timing. The model takes the presets as written before clk_div first
  runs after the register reset.
- The toggle handshake of commands. Freeze, override and the override codes act from the next ckdiv edge.
- A register restart, a RATIO write while running, and CONTROL.enable.
- rst_n or enable falling after the release (the model releases the loop once), and clk_div stopped while
  the loop is held.
- A register written while the loop is held, which the clk_div copies sample without a synchroniser.

Of the logic bench's scenarios for R32 to R37, the model tests run freeze_rate_change, the walk (without
the narrowest pulse, which the logic bench works out from a path table), low_search on the linear path and
on every path table, ratio_written with the wrong ratio preset before release and a drift of 0.02 ps a
frame (the 0.1 ps drift of ratio_20_fast_tt and a RATIO write while locked are not run), and preset_track
as a preset start. mode_changes, freeze_restart, the register checks of registers, reset_in_handover
(held_to_edge) and reset_in_lor (held_while_stopped) need the parts listed above and are not run in the
model.

First handover after a calibration below
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design review C10 found the first handover after a search with a fine result under 16 about seven fine
steps off in 4 of 200 model runs (ss with doubled wire loads, 4.0 GHz, 0.3 ps of jitter). The same check
was run with the model of commit 8fbbe61 on every path table of tests/cases/path_tables: 200 seeds, each
target within 1 ps of the path at fine 16 of the next coarse code (where the coarse search's last decision
is left to the jitter), lock from reset at 4.0 GHz with 0.3 ps of line jitter, then a drift of 0.1 ps a
frame, alternating in sign, to the first handover. A scratch script made the runs (build/runs/c10_model,
not kept), under 2 CPU s a table with one ngspice run beside it. ``test_first_handover_after_a_calibration_below_on_the_path_tables``
runs the first 60 seeds.

.. list-table::
   :header-rows: 1

   * - Table
     - Searches calibrated at the code below
     - Worst first handover after them (ps)
     - Two fine steps (ps)
     - First handovers past two fine steps (all searches)
   * - tt
     - 7
     - 1.84
     - 2.51
     - 1 (2.78 ps after a calibration above, ratio 10 against 10.97)
   * - ss
     - 11
     - 2.50
     - 3.24
     - 0
   * - ff
     - 7
     - 1.28
     - 2.01
     - 1 (2.06 ps after a calibration above)
   * - ss, wirescale 2
     - 11
     - 2.02
     - 3.50
     - 0

No search skipped its calibration, and every first handover after a calibration below landed within two
fine steps. The two misses follow calibrations at the code above, which read the ratio a code low, as the
logic bench's listed miss lock_4g0 ratio_tt does. The line ratio-after-skipped-calibration is taken off
signoff/pending, since a search now skips its calibration only at coarse 0 or 47.

Model bench
~~~~~~~~~~~

``make model CORNER=C`` with the model of commit 8fbbe61 (run folders build/runs/model_C) against the
figures before the repairs. The tt column before is the CI run of commit b663155 and a run of the unchanged
model at commit 8bb73fe (``python3 benches/model_bench.py --corner tt --run build/runs/model_tt_before``,
187 CPU s), which agree. The ss and ff columns before are the records in doc/datasheet.rst (Doubled wire
loads, wirescale 1) and in the section on doubled wire loads after the second warm-up pulse above. The
README gives freq_step_relock_cycles as 620 at every corner and jitter_peaking_db as 0.877 to 1.179 over
the three. The runs shared the eight cores with one or two other simulations (load average 1.5 to 2.9).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - lock_cycles_2g5, lock_cycles_4g0 (at most 640)
     - 497, 495
     - 497, 495
     - 494, 494
     - 494, 494
     - 496, 473
     - 496, 473
   * - relock_cycles (at most 256)
     - 144
     - 144
     - 123
     - 123
     - 123
     - 123
   * - freq_step_relock_cycles
     - 620
     - 620
     - 620
     - 620
     - 620
     - 620
   * - jitter_peaking_db
     - 1.179
     - 1.179
     - not recorded alone
     - 0.877
     - not recorded alone
     - 1.013
   * - CPU s (the model alone)
     - 187 (5.4)
     - 195 (5.8)
     -
     - 206 (5.7)
     -
     - 230 (6.2)

Every figure is unchanged. The block measurements read the same at tt as before, and the searches,
calibrations and relocks these rows count take the same number of decisions whichever code the
calibration uses. A search that ends low now calibrates, which costs no decisions. The one-frame later first
decision of the model of commit 8fbbe61 after a preset start is counted by no model row, and was taken
back in commit a8c07e3.

With doubled wire loads, ``signoff sim signoff/itadel.toml model --corner ss --at wirescale=2`` at commit
be3bda2 (build/signoff/itadel.sim.model/spec/model/ss_wirescale_2.0, 192 CPU s with one other simulation
on the machine) gave lock_cycles_2g5 497, lock_cycles_4g0 496, relock_cycles 144, freq_step_relock_cycles
644 and jitter_peaking_db 1.894, the figures of the record at commit 2abbd63 above, and every binding row
met.

The model bench's planted fault (tests/faults/fine_small_loads.patch) was applied to an export of commit
ef4d535 in build/fault_copy, its netlists rebuilt, and ``python3 benches/model_bench.py --corner tt --run
build/runs/model_tt_fine_small_loads`` run there (192 CPU s for the netlists and the bench, one or two
other simulations on the machine). The fine step read 0.632 ps (19.58 ps over the line against a coarse
step of 14.3 ps), no run locked within 2,560 cycles, and lock_cycles_2g5, lock_cycles_4g0, relock_cycles
and freq_step_relock_cycles all read 2,561, so the fault is still caught by lock_2g5. ss and ff were not
run with the fault.

Loop bench
~~~~~~~~~~

``make loop CORNER=tt`` at commit b96aad4 stopped in its stand-in settle with "the lock flag
never rose, or it fell again before the end" (183 CPU s, settle folder kept as
build/runs/loop_tt_first/settle). The controller now takes a preset written after the divider's first
ckdiv edge a frame late, with search high, and the stand-in fit read a leaf edge of the search start
(doc/notes/loop-bench-late-preset.md). With the bench's windows starting once search has fallen (commit
b786587), ``make loop CORNER=C`` (run folders build/runs/loop_C) was run at tt, ss and ff, one after the
other, with one or two other simulations on the machine (load average 1.0 to 2.9). The CI run of commit
636d46c (doc/datasheet.rst) is given for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Settle: start, settled codes
     - (8,25), (10,18)
     - (3,27), (5,20)
     - (18,4), (16,13)
   * - lock_error_ps (within 10), peak to peak
     - 0.380, 2.01
     - 0.081, 2.73
     - -0.526, 2.09
   * - Lock on stand-ins (ns), model's lock frame
     - 61.86, 30
     - 61.87, 30
     - 55.85, 30
   * - Step: latency (frames), transistors and model
     - 6 and 6
     - 6 and 6
     - 6 and 6
   * - Path change per correction (ps), transistors
     - 1.738, 1.558
     - 2.695, 2.217
     - -1.302, -1.255
   * - Path change per correction (ps), model
     - 1.735, 1.558
     - 2.412, 1.955
     - -1.292, -1.238
   * - step_error_pct (at most 20)
     - 0.16
     - 13.39
     - 1.37
   * - step_error_pct, CI run of commit 636d46c
     - 2.6
     - 14.7
     - 2.3
   * - CPU s: blocks, settle, step, whole bench
     - 168, 15, 694, 880
     - 191, 16, 668, 877
     - 231, 16, 903, 1,152

Every row of the loop bench is met at the three corners. The first decision after the preset start came
a frame later on transistors and in the model alike (6 frames against 5 before), since that controller
left HOLD for tracking on its first running edge. These runs are of the controller of commit 8bb73fe with
the bench change of commit b786587; both were superseded by commits 6356b6b and 2d0bfdb, which bring the
preset back at the first frame (doc/notes/loop-bench-late-preset.md), and the CI run of the final commit
gives the loop bench's figures. The stand-in settles locked at the frame the model
gave at tt and ss, and one decision earlier at ff (frame 27). ss keeps the largest model error, 13.39%,
the figure of the CI run of commit b663155, with both corrections larger on transistors than in the model.

Override walk: two more orders of the steps
-------------------------------------------

The downward walk of the section "Override walk with one edge a frame" missed 40% at ss. Two other orders of
the same steps, both keeping coarse and fine from moving one edge the same way in one frame, were run with a
copy of studies/codestep.py whose ``override_walk`` was changed for the run (the controller and the recorded
bench keep the order of that section). Both ran at ss and 4.0 GHz on the circuits of commit 5cf4616, with one
to three other simulations on the eight cores.

* Fine first: a frame moves coarse by one or fine by up to four, never both; fine goes first when it moves
  down and last when it moves up, so coarse always steps at the lower fine code. From (14,20) to (4,4) the
  walk is (14,16), (14,12), (14,8), (14,4), then coarse down to 4 at fine 4.
  ``python3 studies/codestep.py --corner ss --only walk --walk 14,20:4,4 --run build/runs/walkb_ss_down``,
  1,274 CPU s.
* Handover steps: each coarse step is made as a handover, coarse down by one with fine up by the ratio (10),
  and fine walks down by four a frame between, 39 frames in all.
  ``python3 studies/codestep.py --corner ss --only walk --ratio 10 --walk 14,20:4,4 --run
  build/runs/walkc_ss_down`` (2,805 CPU s), and the same with ``--wirescale 2`` in build/runs/walkc_ss_down_w2
  (2,749 CPU s).

.. list-table::
   :header-rows: 1

   * - Walk down from (14,20) to (4,4)
     - leaf / driver min pulse %
     - leaf_excess_fine
     - leaf rise / fall excess (ps)
   * - coarse first (section above), ss
     - 36.08 / 36.32
     - 6.03
     - 11.69 / 1.10
   * - fine first, ss
     - 36.74 / 36.99
     - 5.99
     - 11.64 / 1.13
   * - handover steps, ss
     - 36.24 / 36.48
     - 10.53
     - 20.43 / 19.52
   * - coarse first (section above), ss with doubled wire loads
     - 39.90 / 40.15
     - 0.82
     - 1.74 / 0.99
   * - handover steps, ss with doubled wire loads
     - 39.90 / 40.15
     - 9.72
     - 3.46 / 20.58

No pulse was extra or missing in any run. Moving coarse at fine 4 instead of 20 kept the late rising edge
at the coarse step down (11.6 ps beyond the net change), so it does not come from the fine code. The
handover steps made it worse on their own account: the coarse part of each handover reached one edge and
the fine part the next, so one edge moved by the whole coarse step, as in the tracking handovers at ss
(design review R15). With doubled wire loads every order leaves the steps down to an odd code at 39.9%,
where one falling edge takes the whole coarse step. With these three orders the downward walk stays under
40% at ss; the fix lies in the coarse line's select loads, which the one-edge handover loads of R15 and R31
are to change.

Controller through the flow
---------------------------

Each run below is the stock OpenROAD flow for asap7 on rtl/itadel_ctrl.sv through flow/run.sh, with the
number of threads given, and its figures as benches/flow.py prints them. CPU times are the flow's own user
and system time on the eight-core machine, with the load beside them.

First run, without exceptions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first configuration (four threads, constraints with the two clocks and their port delays but no
exception, on the controller of commit 79636b0) routed with no violation in 16.3 CPU minutes, 11.5 of them
in detailed routing. The flow's own report gave -1555 ps of setup slack at the slow library on reg_rdata[0],
launched from div_run on clk_div and read through lor into STATUS on clk_hk. That path is a crossing with
no synchroniser, and not in the datasheet's list, so STATUS was changed to take lor from clk_hk terms alone
(design review C29, doc/notes/status-lor-crossing.md) rather than exempted. The logic bench on the change:
failed_checks 0, listed_misses 2, scenarios_run 85, reset_unknown_bits 0.

Floorplan and threads
~~~~~~~~~~~~~~~~~~~~~

With the exceptions of flow/constraint.sdc and the C29 change, two floorplans were run side by side at two
threads, with seven to ten simulations of other runs beside them. Both routed with no violation and met
setup at both libraries.

.. list-table:: Floorplan against the flow's CPU time (make -f $FLOW_HOME/Makefile, constraints of commit d3c8621)
   :header-rows: 1

   * - Utilisation, placement density
     - Flow CPU (min)
     - Detailed routing CPU (min)
     - Setup slack, flow report (ps)
   * - 40%, 0.60
     - 15.3
     - 9.7
     - 431
   * - 30%, 0.45
     - 16.5
     - 11.3
     - 459

The denser floorplan routed in less time and is the one kept. At four threads the same flow took 16.3 CPU
minutes.

The first CI run with the flow (CI runs with the flow, below) came to 211 CPU minutes by its benches' own counts, over the
sign-off's 210, so the flow was run again six ways side by side on a machine with nothing else on it
(make -f $FLOW_HOME/Makefile on commit 1ce1966, in run folders outside the project that were not kept). Every variant that
ran to the end of routing met setup with no violation.

.. list-table:: Flow CPU time by setting, three variants at a time, no other load
   :header-rows: 1

   * - Setting
     - Flow CPU (min)
     - Detailed routing CPU (min)
   * - as configured, two threads
     - 13.7
     - 8.7
   * - one thread
     - 13.3
     - 8.6
   * - one thread, global routing layer adjustment 0.45 for the platform's 0.25
     - 13.0
     - 8.3
   * - 55%, density 0.75
     - 14.4
     - 9.4
   * - 50%, density 0.65
     - 12.9
     - 7.9
   * - last-gasp repair skipped
     - 13.2
     - 8.4
   * - detailed routing capped at iteration 1
     - 10.8
     - 6.1

Detailed routing sets the cost, and no setting cut it by more than a minute. The threads change little on
an idle machine, but in CI signoff already runs a bench on every core, so the flow's second thread only
slows the benches beside it: the bench now runs on one thread. The iteration cap left 62 violations (the
router's count and its report agree) and is the layout fault below, in place of a costlier one.

Flow bench
~~~~~~~~~~

``signoff sim signoff/itadel.toml flow`` on commit d3c8621 (hold margin 10 ps) gave route_violations 0,
setup_slack_slow_ns 0.4312, hold_slack_slow_ns 0.04091, setup_slack_fast_ns 0.9324, hold_slack_fast_ns
0.008386 and power_mw 0.4298 in 858 CPU s, every flow row met. Since 8 ps of hold slack at the fast library
is thin against a change of routing, the hold margin was raised to 25 ps. ``make flow`` on commit 645707f:

.. list-table:: Flow bench, commit 645707f, ``make flow``
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - route_violations
     - 0
     - flow_violations, at most 0
   * - setup_slack_slow_ns
     - 0.4295
     - setup_slow, at least 0
   * - hold_slack_slow_ns
     - 0.07473
     - hold_slow, at least 0
   * - setup_slack_fast_ns
     - 0.9316
     - setup_fast, at least 0
   * - hold_slack_fast_ns
     - 0.0245
     - hold_fast, at least 0
   * - power_mw
     - 0.4312
     - power_logic, at most 2 at tt
   * - cpu_s
     - 838
     -

The block holds 4,275 standard cells (477 flip-flops, 43 clock buffers, 228 repair buffers) on 509 um2 of a
1,161 um2 core, in a die of 1,459 um2. The activity run locked at 4.0 GHz on the tt table and tracked a
drift of 0.02 ps a frame for 1,000 frames with 334 code changes, and the power report took the activity of
all 13,290 pins from its dump. The gate-level run's bus monitors of the logic bench see the code bus pass
through other values within one zero-delay time step as its bits switch (coarse 48 once), and its ratio
monitor has no internal ratio to read, so only the scenario's own checks (lock, and lock held with no
restart or loss of lock) are judged there. With the analog blocks' 0.5147 mW at tt (the CI run of commit
f8d253e) the total at 4.0 GHz is 0.946 mW against 2 mW. doc/plots/controller_layout.png is ``make
layout-plot`` from this run.

Layout fault
~~~~~~~~~~~~

The first layout fault wrote the Gray count's skew bound as 2.0, the clk_div period in ns, in the
constraint file whose times are in ps. benches/flow.py on a patched copy of commit d3c8621 gave
setup_slack_slow_ns -0.1339 and setup_slack_fast_ns -0.05959, with every other figure met (route_violations
0, hold 0.02898 and 0.0007732 ns, power 0.4331 mW), in 908 CPU s, and in the first CI run the fault was
caught by setup_slow in 915 CPU s. Since the faulty flow runs in full, it cost as much as the flow.
tests/faults/flow_route_iterations.patch replaces it: an iteration cap on the detailed router, of the kind
set for quick floorplan trials, left in flow/config.mk. Run as the flow alone (the capped variant above) it stopped
after iteration 1 with 62 violations, in 10.8 CPU minutes, and flow_violations catches it.

CI runs with the flow
~~~~~~~~~~~~~~~~~~~~~

``bash .ci/run`` on a clean clone of commit f1b51be, with an empty HOME and CI=true, exited 0 with SIGNOFF
OPEN in 48.5 minutes on eight cores (pytest 438 passed). Every row met before was met with the same
figures, the flow rows were met with the figures of ``make flow`` above, power_total_mw was 0.9459 mW, and
all four faults were caught: logic_failures 7, lock_2g5 2561 cycles, static_error_low -19.13 ps and
setup_slow -0.1339 ns. The benches' own counts, in CPU minutes:

.. list-table:: Bench CPU time in the CI run of commit f1b51be
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - line
     - 3.5
     - 4.0
     - 4.7
   * - model
     - 3.4
     - 3.8
     - 4.3
   * - loop
     - 16.2
     - 16.0
     - 21.1
   * - offset
     - 6.8
     - 6.6
     - 6.8
   * - duty
     - 11.4
     - 10.3
     - 12.2
   * - jitter
     - 1.3
     - 1.1
     - 1.6
   * - power
     - 7.9
     -
     -
   * - flow (no corner)
     - 14.4
     -
     -
   * - model, fine_small_loads fault
     - 3.8
     - 4.7
     - 4.6
   * - offset, detector_slow_data fault
     - 7.9
     - 10.1
     - 7.2
   * - flow, flow_gray_bound_ns fault
     - 15.3
     -
     -

They add up to 211 CPU minutes, and the logic bench and its fault take about one more, over the 210 of
the sign-off. The benches that were also in the CI run of commit f8d253e counted 18% more than there (181
against 152 minutes), with the flow's two threads beside eight simulations. The flow bench was moved to one
thread and its fault to the iteration cap (Floorplan and threads, above).

``bash .ci/run`` on a clean clone of commit 5de3fe8, the same way, exited 0 with SIGNOFF OPEN in 46.2
minutes (pytest 438 passed). Every figure of the table was as in the run of commit f1b51be, the flow rows on
one thread too, and all four faults were caught: logic_failures 7, lock_2g5 2561 cycles, static_error_low
-19.13 ps and flow_violations 62. The benches' own counts came to 199 CPU minutes, with the logic bench and
its fault about one more: line 3.5, 3.9 and 4.5 at tt, ss and ff, model 3.3, 3.7 and 4.2, loop 16.9, 16.3
and 21.3, offset 6.1, 6.1 and 6.4, duty 10.8, 9.6 and 12.1, jitter 1.2, 1.0 and 1.6, power 7.6, flow 13.9,
the fine_small_loads fault 3.2, 3.9 and 4.3, the detector_slow_data fault 7.4, 8.9 and 6.5, and the flow's
fault 11.2.

Feedback receiver loaded as the reference one
---------------------------------------------

From commit fcf90cf the core places rxload (cells/rxload.sch) on fb_path. The cell holds the six devices
that ck_path drives in div8: the clock input inverter of 4+4 rvt fins and the gate NAND's ckin pair of
8 p and 9 n lvt fins, with the NAND's enable devices held on as in tracking. The offset bench's pair file
places the same cell. Before that commit fb_path carried its wire load only.

The runs before the change are of commit ebde0a7, from ``git archive ebde0a7`` unpacked into
build/before with ``make netlists`` run there, each ``python benches/static_error.py --corner C --run
build/runs/static_error_before_C``. The runs after it are of commit fcf90cf in the worktree, each the same
command with run folder build/runs/static_error_after_C. At most two of these runs shared the eight cores
at a time, beside other work on the machine (load average 0.2 to 5.7 when read). Every seed's window held
its turn, and no seed had a misfit sample.

.. list-table:: Offset bench before and after the feedback branch dummy
   :header-rows: 1

   * - Corner
     - Core
     - nominal_offset_ps
     - offset_mean_ps
     - offset_sigma_ps
     - largest_fine_step_ps
     - static_error_lo_ps
     - static_error_hi_ps
     - CPU s
   * - tt
     - ebde0a7
     - -0.5054
     - -0.3487
     - 0.4427
     - 1.773
     - -2.563
     - 1.866
     - 365
   * - tt
     - fcf90cf
     - -0.5054
     - -0.3487
     - 0.4427
     - 1.773
     - -2.563
     - 1.866
     - 403
   * - ss
     - ebde0a7
     - -0.5019
     - -0.3637
     - 0.7445
     - 2.485
     - -3.840
     - 3.112
     - 388
   * - ss
     - fcf90cf
     - -0.5019
     - -0.3637
     - 0.7445
     - 2.485
     - -3.840
     - 3.112
     - 398
   * - ff
     - ebde0a7
     - -0.5064
     - -0.3495
     - 0.3488
     - 1.369
     - -2.081
     - 1.382
     - 390
   * - ff
     - fcf90cf
     - -0.5064
     - -0.3495
     - 0.3488
     - 1.369
     - -2.081
     - 1.382
     - 413

Every figure that the bench prints is the same before and after at every corner, path_skew_ps (25.78,
36.83 and 18.93 ps) and each of the 20 seeds' offsets included. Both static error rows are met at every
corner, the closest being static_error_lo_ps at ss with 4.16 ps of margin. The CPU time of the seeds decks rose by 4 to 11%, partly
from the six devices added to a copy of about 375 and partly from the load on the machine, which was not
held equal.

The offsets are midpoints on a 0.5 ps vernier of skews measured at the receiver inputs, so they can only
move if a decision flips. The branch-load bench (studies/branch_load.py with studies/branch_load.sp,
``make branchload CORNER=C``) shows why none did. It drives four receivers from one leaf-buffer copy
through 200 ohm and 2 fF, and loads their path branches with div8 in tracking (with the offset pair's
loads on its outputs), with rxload, with rxload plus div8's next stages on ckn (the 6+6 inverter) and on
gate_na (the second NAND's input pair, hold_n high), and with the wire alone. Each det branch drives a
4+4-fin inverter. The figures are the mean delay from the receiver input to each branch over the 12 rising and
13 falling edges after 1.2 ns, and each load's delay less div8's on the same branch, at the edge where that difference is
largest.

.. list-table:: Branch loads against div8, commit fcf90cf (ss with doubled wire loads at 5877deb)
   :header-rows: 1

   * - Case
     - ck_path with div8, rise and fall (ps)
     - rxload less div8 (ps)
     - with next stages less div8 (ps)
     - wire only less div8 (ps)
     - det with wire only less div8 (ps)
     - CPU s
   * - tt
     - 14.97, 15.94
     - -0.028
     - -0.008
     - -2.32
     - 0.0018
     - 19
   * - ss
     - 20.71, 21.20
     - -0.028
     - -0.011
     - -2.91
     - 0.0009
     - 18
   * - ff
     - 11.36, 12.50
     - -0.032
     - -0.007
     - -2.04
     - 0.0019
     - 20
   * - ss, ``WIRESCALE=2``
     - 23.30, 23.97
     - -0.023
     - -0.009
     - -2.84
     - 0.0003
     - 20

rxload gives the path branch div8's delay within 0.032 ps, so the next stages, which take it to within
0.011 ps, are left out of the cell. Left unloaded, the path branch ran 1.6 to 2.9 ps early, but the det
branch beside it moved by less than 0.002 ps at every corner, because the branch buffers isolate the two
outputs. The detector's data edge therefore moves by less than a two-hundredth of the offset bench's
vernier step, which is why its figures did not change.

The power bench gives rxload a sensed supply of its own (vrxload, figure rxload_mw), counted in analog_mw.
``python benches/power.py --corner tt`` gave analog_mw 0.5147 mW on commit ebde0a7 (build/before, run
folder build/runs/power_before_tt, 455 CPU s) and 0.5194 mW on commit fcf90cf (``make power CORNER=tt``,
build/runs/power_tt, 456 CPU s), at the same lock codes (11,8). Of the 0.0047 mW added, rxload_mw is
0.0017 and rx_mw rose from 0.0300 to 0.0330 as rx_fb.outa now drives the dummy. Every other block moved
by less than 0.0001 mW.

The jitter bench at tt (``python benches/jitter.py --corner tt``) printed the same figures on both commits,
rj_ps 0.2905 ps, in 71 and 73 CPU s (build/runs/jitter_before_tt and build/runs/jitter_tt). The duty
bench keeps its draws on the chain, because rxload follows every chain block in the core's instance order
(the flattened core of seed 1 gives the same 3,252 draws with and without it). The line, model, loop and
duty benches were not run on the loaded core.

Handovers keyed to one edge
---------------------------

The handovers were keyed to one edge at commit dc12916 (doc/notes/handover-one-edge.md): each coarse unit
takes tok in the half period in which its forward input is high and opens its select latch after the next
falling edge there, the fine register takes the same tok on its own output in the half period that par
selects, and div8 launches tok half a period before the edge after which the changing unit loads. The
code-step row's bench (benches/codestep_signoff.py) now hands over in one block a lock code: a search frame
and a tracking frame at (c-1,16), then (c,17-R), (c,16), (c+1,17-R), (c,16) and (c-1,15+R), with R the step
ratio, which takes the changing unit's two parities up and down. It prints each handover's narrowest leaf
pulse, the largest move of one leaf edge beyond the frame's net change in fine steps, and the opening of the
changing unit's enable against the edges at its forward input (enable_after_edge_ps from the edge before it,
enable_before_edge_ps to the edge after it). With --clock both it runs the blocks of every lock code at
4.0 GHz, as the pulse row does (design review R39), and each lock code's block again at its own rate, where
the edge row is judged.

First run, and the stall of a multi-code tracking frame
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the bench on commit dc12916 (``python3 benches/codestep_signoff.py --corner C --run
build/runs/oe2/C`` at tt, ss and ff side by side, with a load average of 5 to 11 on the eight cores) went
from one block to the next in a single tracking frame. At ss, going from coarse 4 to 12, unit 12 never
opened its enable and the bench stopped ("the enable of unit 12 did not open in frame 8"); the unit's
forward input (f12) had not toggled since the supply ramp. At tt the same kind of move left leaf pulses of
17.6 to 30.3% in the second block, while the edge moves read at most 1.28 fine steps, because the bench
took each edge's move against its frame's own net change, which the stalled coarse part did not make. The
ff run was stopped. Cause and fix are design review C32 and C33: a unit past the turn has no edge to key its
load to, so a tracking frame moves the coarse code by one at most, and the bench now starts each block with
a search frame and checks each handover's path change against the search paths within 4.5 fine steps. The
search runs of this attempt (9 to 11 CPU minutes each) were read again by the later runs
(--search-from build/runs/oe2/C/search).

Blocks at 4.0 GHz
~~~~~~~~~~~~~~~~~

``python3 benches/codestep_signoff.py --corner C --run build/runs/oe3/C --search-from
build/runs/oe2/C/search`` with the bench of commit 9e164ad, which ran every block at 4.0 GHz (--clock 4g0
since), at tt, ss and ff side by side. Search: lock codes 10 and 20 at tt, 5 and 13 at ss, 15 and 29 at
ff, step ratio 9 at each, fine step 1.598, 2.148 and 1.250 ps; the four search jumps gave 115.9, 121.8 and
111.8% or more. Each cell is the narrowest leaf pulse in percent of the 250 ps period and the edge move
beyond the net change in fine steps.

.. list-table:: Handovers at 4.0 GHz, keyed loads
   :header-rows: 1

   * - Corner
     - c-1 to c
     - c to c+1
     - c+1 to c
     - c to c-1
   * - tt, c = 10 (4.0 GHz lock)
     - 48.86, 0.53
     - 48.55, 0.65
     - 48.79, 0.30
     - 48.50, 0.71
   * - tt, c = 20 (2.5 GHz lock)
     - 43.96, 8.51
     - 45.58, 8.88
     - 45.07, 8.67
     - 43.11, 8.79
   * - ss, c = 5 (4.0 GHz lock)
     - 47.55, 0.57
     - 47.86, 0.35
     - 47.31, 0.07
     - 47.48, 0.90
   * - ss, c = 13 (2.5 GHz lock)
     - 47.26, 1.65
     - 41.03, 8.66
     - 40.42, 8.46
     - 44.34, 8.73

At the 4.0 GHz lock codes every handover moved one edge by under one fine step beyond its net change, where
the same handovers moved it by 7.0 to 8.8 fine steps before (Code-step row with both parities, commit
08078c5). At the 2.5 GHz lock codes clocked at 4.0 GHz, a path of about 1.6 periods, the handovers still
split: the fine register takes the token one period early there (design review C34). Every pulse stayed at
40.42% or more, so code_step_pulse is met at tt and ss on these runs. The changing unit's enable opened 10 to
53 ps after the edge before it and 70 to 116 ps before the edge after it at both corners.

At ff the tracking run stopped on the 2.5 GHz block, before it printed any handover: the handover from (30,8) to (29,16)
moved the path by +10.90 ps against -1.17 ps from the search paths, that is, by its fine part alone. The
changing unit 29 opened its enable in the handover's frame (x14.ef at 24.777 ns, 1.4 ns after the frame's
ckdiv edge), so the coarse part was loaded on an edge that the bench did not see in that frame or not at
all; the selects were not probed. This is the case of C34 (a path of 1.6 periods at 4.0 GHz) and is listed
there.

Blocks at their own rates
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/codestep_signoff.py --corner C --clock own --rates R --run build/runs/oe4/C_R
--search-from build/runs/oe2/C/search``, commit b81a06f, one run for each corner and rate side by side with
a load average of 8 to 11. The 4.0 GHz lock codes at their own rate are the 4.0 GHz blocks above.

.. list-table:: Handovers at each lock code at its own rate, keyed loads (16-fin lattice)
   :header-rows: 1

   * - Corner, rate, lock code c
     - c-1 to c
     - c to c+1
     - c+1 to c
     - c to c-1
     - Enable to the next edge (ps)
   * - tt, 4.0 GHz, 10
     - 48.86, 0.53
     - 48.55, 0.65
     - 48.79, 0.30
     - 48.50, 0.71
     - 87.3 or more
   * - tt, 3.2 GHz, 14
     - 49.11, 0.62
     - 48.76, 0.95
     - 48.96, 0.49
     - 48.81, 0.42
     - 119.0 or more
   * - tt, 2.5 GHz, 20
     - 49.29, 0.68
     - 49.04, 0.82
     - 49.24, 0.74
     - 48.99, 0.54
     - 162.4 or more
   * - ss, 4.0 GHz, 5
     - 47.55, 0.57
     - 47.86, 0.35
     - 47.31, 0.07
     - 47.48, 0.90
     - 70.2 or more
   * - ss, 3.2 GHz, 8
     - 48.28, 0.45
     - 47.91, 0.61
     - 48.15, 0.25
     - 47.87, 0.20
     - 101.8 or more
   * - ss, 2.5 GHz, 13
     - 48.28, 1.62
     - 48.71, 0.65
     - 48.46, 0.28
     - 48.39, 0.88
     - 146.0 or more
   * - ff, 4.0 GHz, 15
     - 48.93, 1.39
     - 49.17, 0.67
     - 49.07, 0.43
     - 49.02, 1.07
     - 97.6 or more
   * - ff, 3.2 GHz, 21
     - 49.22, 1.28
     - 49.42, 0.53
     - 49.22, 0.99
     - 49.28, 1.33
     - 
   * - ff, 2.5 GHz, 29
     - 49.37, 1.16
     - 49.56, 0.60
     - 49.28, 1.38
     - 49.46, 1.71
     - 171.8 or more

Every handover at a lock code at its own rate moved one edge by at most 1.71 fine steps beyond the net
change (ff, 29 to 28), inside the two fine steps of code_step_edge, and every pulse was 47.31% or more. The
changing unit's enable opened 7.6 to 53 ps after the edge that made its input idle. The tracking runs took
1,052 to 1,888 CPU s each (2,083 s for ff at 3.2 GHz with a 1 ps step). The ff run at 3.2 GHz stopped at
10.7 ns on its first try with the corner's 1.5 ps step ("timestep too small" at a node of pair 16's turn
select enable) and ran through with ``--step 1p`` (build/runs/oe4/ff_3g2_1p), so its enable figures were not
tabulated here. The 4.0 GHz line at ff is build/runs/oe4/ff_4g0 (``--clock own --rates 4g0``).

The runs at ss with doubled wire loads (build/runs/oe4/ssw2, ssw2_3g2 and ssw2_2g5; lock codes 4, 8 and 13
at 4.0, 3.2 and 2.5 GHz) were stopped before they printed a handover, when the duty bench showed that the
lattice had to be resized (below), so ss with doubled wire loads has no figure on the 16-fin lattice with
keyed loads; its runs on the 32-fin lattice follow.

Doubled wire loads on the 32-fin lattice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/codestep_signoff.py --corner ss --wirescale 2 --rates R --clock own --run RUN`` for R of
4g0, 3g2 and 2g5, on the circuits of commit 36eef7a (the same in commit 3ee1fef), three runs side by side
with up to five other simulations on the eight cores; each run made its own search run first. Entries are
the narrowest pulse (%) and the largest single-edge move beyond the net change (fine steps, 2.376 ps).

.. list-table:: Handovers at each lock code at its own rate, ss with doubled wire loads, 32-fin lattice
   :header-rows: 1

   * - Rate, lock code c
     - c-1 to c
     - c to c+1
     - c+1 to c
     - c to c-1
     - Enable after the edge before it, and before the next edge (ps)
     - cpu_s
   * - 4.0 GHz, 5
     - 48.52, 0.31
     - 48.65, 0.17
     - 48.10, 0.02
     - 48.30, 0.81
     - 18.1 or more, 57.4 or more
     - 1518
   * - 3.2 GHz, 8
     - 48.93, 0.22
     - 48.81, 0.37
     - 48.92, 0.12
     - 48.52, 0.11
     - 16.2 or more, 89.9 or more
     - 1708
   * - 2.5 GHz, 13
     - 49.03, 1.19
     - 49.21, 0.31
     - 48.97, 0.05
     - 49.15, 0.87
     - 16.1 or more, 134.2 or more
     - 1950

Every handover moved one edge by at most 1.19 fine steps beyond the net change (2.5 GHz, 12 to 13), and
every pulse was 48.10% or more; no leaf pulse was extra or missing. The search jumps gave 128.1% or more.
The 2.5 and 3.2 GHz lock codes were not run clocked at 4.0 GHz with doubled wire loads.

Own rates at tt and ff on the 32-fin lattice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/codestep_signoff.py --corner C --rates R --clock own --run RUN`` on the circuits of commit
b0ddb42 (the fine cell before the tracked latch), five runs side by side with three other simulations on
the eight cores, each with its own search run. Entries as in the table above.

.. list-table:: Handovers at each lock code at its own rate, 32-fin lattice
   :header-rows: 1

   * - Corner, rate, lock code c
     - c-1 to c
     - c to c+1
     - c+1 to c
     - c to c-1
     - Enable after the edge before it, and before the next edge (ps)
     - cpu_s
   * - tt, 3.2 GHz, 15
     - 49.33, 1.31
     - 49.56, 0.31
     - 49.44, 0.27
     - 49.53, 0.69
     - 9.9 or more, 119.5 or more
     - 2270
   * - tt, 2.5 GHz, 21
     - 49.50, 1.13
     - 49.67, 0.34
     - 49.54, 0.60
     - 49.65, 0.77
     - 9.9 or more, 163.2 or more
     - 2527
   * - ff, 4.0 GHz, 16
     - 49.60, 0.35
     - 49.50, 0.52
     - 49.74, 0.32
     - 49.51, 0.20
     - 7.5 or more, 98.3 or more
     - 2482
   * - ff, 3.2 GHz, 21
     - 49.63, 1.07
     - 49.73, 0.26
     - 49.67, 0.43
     - 49.70, 0.77
     - 7.4 or more, 129.4 or more
     - 2837

Every handover moved one edge by at most 1.31 fine steps beyond the net change, with pulses of 49.33% or
more and no extra or missing leaf pulse. The run at ff and 2.5 GHz (lock code 30) stopped in its tracking
run with "timestep too small" at 7.29 ns on the corner's 1.5 ps step and was not run again with 1 ps, so ff
at 2.5 GHz has no figure on the 32-fin lattice. ss at 3.2 and 2.5 GHz was not run on the 32-fin lattice.

Cost of the keyed enables
~~~~~~~~~~~~~~~~~~~~~~~~~

The keyed enables, the fine register's multiplexer and parking gates and div8's tok add 597 devices, from
3,226 to 3,823 in the line cells. The line bench at ss, run side by side on commit ebde0a7 (in a separate
worktree) and on commit 51726d3, took 261.1 and 323.8 CPU s (+24%), with the same figures to within 1.9%
(path_max 1079.0 and 1098.6 ps). The duty bench at ss took 730.3 and 853.2 CPU s (+17%) side by side.

Duty after the keyed enables, and the 32-fin lattice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The duty bench draws each seed's thresholds for every device in netlist order, so the new devices in each
coarse pair gave the lattice other draws from the same seeds. On commit 51726d3 the duty bench at ss
(``python3 benches/duty.py --corner ss``, build/runs/cost/duty_new_ss) gave a sigma of 1.86 points, mean
49.49%, duty_hi 55.07% and duty_lo 43.91%: both rows missed, as the 40-seed run of the old lattice had
predicted (Duty bench over 40 seeds, sigma 1.686). The same bench on commit ebde0a7 side by side gave
53.40% and 46.58% again. The lattice NANDs were then doubled from 16 to 32 fins, with select drivers of 8
fins in place of 4, at commit 263eeb6 (design review C38). At ss the duty bench (build/runs/f32/duty_ss)
gave a sigma of 1.547, mean 49.23%, duty_hi 53.87% and duty_lo 44.59%: duty_high met and duty_low still
missed by 0.41 point, so the driver trim was moved (below). On the same commit the line bench at ss gave
path_min 115.8 ps, path_max 1,062 ps, span 945.9 ps, fine_cover 3.498 and select_margin 0.98 (333 CPU s),
the model bench at tt lock 494 and 495 cycles, relock 123 and 620 cycles and jitter peaking 0.015 dB, the
jitter bench at ss rj 0.360 ps, and the power bench at tt analog_mw 0.7346 mW (coarse 0.4533 mW), every row
met.

Controller with par through the flow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller's par output (the parity of the lower of the last and the present coarse code, 0 in search)
went through the flow with ``make flow`` on commit 9e164ad (build/runs/flow, 825 CPU s on one thread):
route_violations 0, setup slack 0.4265 ns (slow) and 0.9306 ns (fast), hold slack 0.0722 ns (slow) and
0.02278 ns (fast), power_mw 0.4273. The logic bench checks par at every load (``make rtl``: failed_checks 0,
scenarios_run 85, reset_unknown_bits 0).

Handovers on the 32-fin lattice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/codestep_signoff.py --corner C --clock own --rates 4g0 --run build/runs/oe5/C`` at ss and
tt on commit 263eeb6 (the search runs with the 7+5 driver, the tracking runs with the 6+5 driver of commit
c79acb1, which was written while they ran). Lock codes 5 and 10 as before; search jumps 121.7% (ss) and
115.9% (tt) or more.

.. list-table:: Handovers at the 4.0 GHz lock code, 32-fin lattice
   :header-rows: 1

   * - Corner, lock code c
     - c-1 to c
     - c to c+1
     - c+1 to c
     - c to c-1
     - CPU s (whole bench)
   * - ss, 5
     - 48.34, 0.45
     - 48.66, 0.22
     - 48.28, 0.03
     - 48.28, 0.90
     - 1,540
   * - tt, 10
     - 49.44, 0.33
     - 49.23, 0.47
     - 49.50, 0.19
     - 49.25, 0.33
     - 1,706

The 3.2 and 2.5 GHz lock codes, ff and ss with doubled wire loads were not run again on the 32-fin lattice.

Tracking to search
------------------

studies/track_to_search.py runs benches/line.sp at 4.0 GHz with one code word a frame: a search frame at the
tracking code (with the lead word), four tracking frames at coarse c whose fine code rises by one a frame,
three search frames at the search start code (32,16) and one at (32,24). Every frame loads. The study measures
the path of the gated pulse (rise at rxin_ref to rise at the leaf) in the first two search frames and their
difference in fine steps, with the fine step taken from the last two frames. With probes it also reads the
fine register's store0 to store4, each of which follows its code bit, at the gated rise of the first search
frame, and it times the fine output's last tracking edge against the rise of upd in that frame.
``make tracksearch CORNER=ss COARSE=36`` tracks at coarse 36 from fine 8 (FINE sets the first fine code).
Without COARSE the corner's 4.0 GHz lock code of the code-step row is used (10, 5 and 16 at tt, ss and ff).

The runs used the study of commit 1df7be2 on the circuits of commit dc12916, two at a time on the eight cores
beside up to three other simulations. Edge times are given from the ckdiv rise that starts the first search
frame.

.. list-table:: Restarts from tracking at 4.0 GHz, circuits of commit dc12916
   :header-rows: 1

   * - Command (make tracksearch)
     - Tracking codes
     - Last tracking edge at fine_out less upd rise (ps)
     - fine_out high at upd rise
     - Stored code at the first launch
     - Path difference (fine steps)
     - fine_step_ps
     - cpu_s
   * - CORNER=ss
     - (5,8) to (5,11)
     - -540.5
     - no
     - 16
     - -0.48
     - 2.203
     - 957
   * - CORNER=ss COARSE=36
     - (36,8) to (36,11)
     - 65.5
     - yes
     - 11
     - -5.16
     - 2.202
     - 932
   * - CORNER=ss COARSE=47
     - (47,8) to (47,11)
     - 279.8
     - yes
     - 16
     - 0.11
     - 2.207
     - 875
   * - CORNER=tt
     - (10,8) to (10,11)
     - -485.4
     - no
     - 16
     - -0.40
     - 1.644
     - 880
   * - CORNER=tt COARSE=47 FINE=28
     - (47,28) to (47,31)
     - 79.7
     - yes
     - 31
     - 14.90
     - 1.644
     - 973
   * - CORNER=ff
     - (16,8) to (16,11)
     - -448.0
     - no
     - 16
     - -0.28
     - 1.287
     - 1,236
   * - CORNER=ff COARSE=47 FINE=28
     - (47,28) to (47,31)
     - -79.9
     - no
     - 16
     - -0.03
     - 1.287
     - 1,326

Every tracking frame from the second on passed eight leaf pulses of 119.5 to 124.9 ps, and the register held
the last tracking fine code at the start of the first search frame. upd rose 1015.7, 1010.8 and 1007.8 ps into
the frame at ss, tt and ff and was 248.6 to 250.1 ps wide, and tok rose 3.1 to 6.7 ps after it. The last
tracking pulse leaves the gate 206.0 ps (rise) and 329.6 ps (fall) into the frame at ss. At the lock codes the
line was therefore idle long before upd, seen stayed low, search_load opened after upd fell and the register
held 16 at the launch. The first search path was within 0.5 fine steps of the second. In every run the path
difference lies within 0.5 fine steps of the held fine code less 16, so the coarse code 32 was in place at
each launch.

An edge reaches the fine output during upd only at long codes: at ss above about coarse 32, at tt near 47 with
a high fine code, and at ff at no code, since even (47,31) left the fine output 79.9 ps before upd rose. From
47 at ss the last rise of the fine output came at 1170.0 ps, after tok had risen. It armed the register (armed
rose at 1215.7 ps), seen blocked search_load, and the load opened at 1313.2 ps after the last fall at 1295.4
ps, so the register held 16 at the launch.

The load is missed when the last tracking pulse at the fine output rises before tok and falls after upd rises.
At ss from coarse 36 the fine output rose at 955.7 ps, upd rose at 1015.7 ps, tok at 1021.6 ps, and the fine
output fell at 1081.2 ps. seen was set (its rise crossed at 1082.2 ps) and blocked search_load. Because par is
0 in search, cx is the fine output itself. The sample latch is open only while cx is low, so from the rise
at 955.7 ps it held tok low, and armed stayed low at the fall. No later edge came, so no load opened in the
frame. The register held 11 through the launch at 1456.0 ps, and the first search decision was taken on
(32,11), 5.16 fine steps short of (32,16). The next frame loaded 16. At tt from (47,31) the fine output rose
at 965.4 ps, upd at 1010.8 ps, tok at 1014.9 ps, and the fine output fell at 1090.5 ps (seen at 1054.3 ps).
The register held 31 and the first search path was 14.90 fine steps long.

The last rises at ss from 36 and from 47 are 19.5 ps a coarse code apart. Taken linearly, every tracking code
from 33 to 39 at fine 11 misses at ss. At tt, with the recorded mean coarse step of 14.2 ps, the codes from
about 44 to 47 miss at fine 11 and from 42 to 47 at fine 31. Only 36 at ss and (47,31) at tt were run. These
codes lie far above the 4.0 GHz lock codes (5 at ss, 10 at tt), but an override holds any code with search low
and every pulse in the line. A register restart, or clearing override without start_track, then starts the
search from it (rtl/itadel_ctrl.sv).

The same codes at ss on the cell of commit ebde0a7 (with the study of commit 1df7be2 copied into a worktree of
that commit) give the path difference only, because the line bench's run_frames there takes no probes
(``python3 studies/track_to_search.py --corner ss --coarse C --paths-only``, folders copied to
build/runs/old_ebde0a7).

.. list-table:: Restarts from tracking at 4.0 GHz and ss, fine cell of commit ebde0a7
   :header-rows: 1

   * - Tracking codes
     - Last tracking pulse at fine_out (ps)
     - Path difference (fine steps)
     - fine_step_ps
     - cpu_s
   * - (5,8) to (5,11)
     - fall at 474.3
     - -0.45
     - 2.196
     - 719
   * - (36,8) to (36,11)
     - rise at 942.9, fall at 1070.2
     - -5.16
     - 2.196
     - 796
   * - (47,8) to (47,11)
     - rise at 1153.0, fall at 1281.0
     - 0.22
     - 2.196
     - 719

The earlier cell misses the load from 36 as the present one does, by the same 5.16 fine steps. From 47 it
loaded, with the last rise of the fine output at 1153.0 ps. upd was not written in these runs, so these edges
were not timed against it.

The first runs started tracking straight from the supply ramp, with the lead word and the first frame in
tracking and no search frame (same commits, folders build/runs/tracksearch_ramp_* and
build/runs/old_ebde0a7/tracksearch_ramp_*). At tt from (10,8) the leaf
passed eight pulses a frame from the third tracking frame on, each only 76 to 77 ps high (31% of the period).
At ss the pulses were 18 to 23 ps high from (36,8), with 7 of 8 in the fourth tracking frame and at most one
in each frame before it, and 78 to 83 ps from (47,8), with none in the first three tracking frames. From (5,8)
at ss they were 120 to 125 ps, and the cell of commit ebde0a7 gave 122 to 125 ps from (47,8). In the narrowed
runs the last tracking edge left the fine output 787.3 ps (from 47) and 501.7 ps (from 36) into the first
search frame, so no edge passed during upd, and every run loaded 16. These runs (716, 769, 695 and 753 CPU s
at ss from 5, 36, 47 and 47 with coarse probes, 767 at tt, 617 and 630 on the earlier cell) are not used
above. The study now starts with one search frame at the tracking code.

Not run: ss with doubled wire loads, rates below 4.0 GHz, the other codes of the estimated ranges, and the
earlier cell at tt and ff.

Search load blocked by the tracked latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fine cell of commit e82e158 blocks search_load by the latch tracked, which is set while armed or par is
high in the token window, in place of seen (doc/notes/fine-track-to-search.md). The window and the search
load are keyed to tok through chain2, and the upd input is left unconnected. The runs below were made on
that commit, at most three at a time beside other simulations, unless another commit is named.

The fine block deck (``PYTHONPATH=. .venv/bin/python -c "from itadel import blocks, spice;
w,p,c=blocks.simulate_fine('build/runs/fine_CORNER','CORNER'); d=blocks.fine_delays(w,p,spice.supply('CORNER'));
print(blocks.fine_table(p.codes,d)*1e12, c)"``) ran through at every corner. The delays of codes 0 and 31
are the first pulses of those codes from the same delays, and the steps are those between neighbouring codes
of the table.

.. list-table:: Fine block deck, commit e82e158
   :header-rows: 1

   * - Corner
     - Code 0 (ps)
     - Code 31 (ps)
     - Range (ps)
     - Fine steps (ps)
     - cpu_s
   * - tt
     - 43.395
     - 92.925
     - 49.530
     - 1.049 to 1.785
     - 28.6
   * - ss
     - 63.014
     - 128.487
     - 65.472
     - 1.465 to 2.501
     - 32.7
   * - ff
     - 30.662
     - 69.559
     - 38.897
     - 0.833 to 1.364
     - 41.8

The cell of commit 3ee1fef read 63.005 and 128.477 ps at ss, so both ends moved by 0.01 ps.

.. list-table:: Restarts from tracking at 4.0 GHz, fine cell of commit e82e158
   :header-rows: 1

   * - Command (make tracksearch)
     - Tracking codes
     - Last tracking edge at fine_out less upd rise (ps)
     - fine_out high at upd rise
     - Stored code at the first launch
     - Path difference (fine steps)
     - fine_step_ps
     - cpu_s
   * - CORNER=ss
     - (5,8) to (5,11)
     - -541.0
     - no
     - 16
     - -0.40
     - 2.198
     - 1,212
   * - CORNER=ss COARSE=36
     - (36,8) to (36,11)
     - 39.4
     - yes
     - 16
     - -0.02
     - 2.199
     - 929
   * - CORNER=ss COARSE=47
     - (47,8) to (47,11)
     - 244.7
     - no
     - 16
     - 0.11
     - 2.199
     - 913
   * - CORNER=tt (commit 12e9d82)
     - (10,8) to (10,11)
     - -488.1
     - no
     - 16
     - -0.36
     - 1.641
     - 861
   * - CORNER=tt COARSE=47 FINE=28
     - (47,28) to (47,31)
     - 56.6
     - yes
     - 16
     - -0.03
     - 1.642
     - 1,173
   * - CORNER=tt COARSE=47
     - (47,8) to (47,11)
     - 30.2
     - yes
     - 16
     - -0.03
     - 1.643
     - 1,298
   * - CORNER=ff (commit 12e9d82)
     - (16,8) to (16,11)
     - stopped
     -
     -
     -
     -
     -
   * - ff with --step 1p (commit 12e9d82)
     - (16,8) to (16,11)
     - -452.1
     - no
     - 16
     - -0.30
     - 1.291
     - 1,641

Every case held the search start code 16 at the first launch, within 0.4 fine steps of the second search
path. From ss coarse 36, tt (47,31) and tt (47,11) the last tracking pulse rose at the fine output before tok
and fell after upd had risen, which is the case that kept 11 and 31 on the cell of commit 3ee1fef (design
review C39). In those frames tracked stayed low and search_load opened 39.3 ps (ss) and 26.2 ps (tt) after
the fall of tok, 62.4 and 41.4 ps wide, and load closed 26.3 ps (ss) and 98.1 ps (tt) before the gated
rise of the first search pulse. From ss coarse 47 the last tracking rise came 111.4 ps after tok, armed rose
at 1180.6 ps, tracked was set at 1217.5 ps and the load opened through armed at 1276.1 ps after the last
fall at 1258.4 ps, with search_load closed. In search tok followed upd by 8.3 to 9.0 ps at ss, 5.8 ps at tt
and 4.5 ps at ff. search_load never rose in a tracking frame. The tt and ff lock codes (10 and 16) are even,
so par stayed low there and the par input of commit e82e158 could not act, and those two runs were not made
again on it.

``make tracksearch CORNER=ff`` on commit 12e9d82 stopped about 1.06 ns into the first search frame with a
singular matrix at xcore.xcoarse.x23.de_x and "Timestep too small" (build/runs/v2_12e9d82/tracksearch_ff,
about 11 minutes, CPU time not recorded). The same run with a 1 ps step
(``python3 studies/track_to_search.py --corner ff --step 1p --run build/runs/tracksearch_ff_1p``, the
option added for it) ran through. The line bench at ff takes 1.5 ps (benches/line.py, line_step).

Two earlier cuts were run and are not used above. With tok itself on pendb and search_load (commit
8e75677, folders build/runs/tokdirect) ss from 36 and tt from (47,31) also held 16 (-0.02 and -0.02 fine
steps, 814 and 868 CPU s) and ss from 5 held 16 (-0.40, 798 CPU s), but tok rose 0.9 ps later at ss than
on chain2 (1022.8 against 1021.9 ps from 36), and the fine block deck gave the same figures as above to
0.01 ps (33, 27 and 28 CPU s). On commit 12e9d82, without par in the set gate, the first tracking frame from
ss coarse 47 (par high) had no rise of cx within tok (tok from 1138.8 to 1395.1 ps, first rise of cx at
1504.7 ps), and search_load opened the register at 1457.8 ps while the first tracking edge was in the fine
line. The code was unchanged in that frame. On commit e82e158 that frame opens no load, and tracked is set
as the window opens in every tracking frame with par high.

``make line CORNER=ss`` (build/runs/line_ss, 345.5 CPU s; 291.6 CPU s on commit 12e9d82 with the same
figures) printed every figure with no failed check: path_min_ps 115.5, path_max_ps 1061, span_ps 945.7,
coarse steps 18.83 to 19.06 ps (mean 18.71), fine_step_ps 2.159, fine_range_min_ps 66.5, fine_cover_ratio
3.489, path_0_31_ps 182.878, path_47_31_ps 1061.23 and select_margin 0.9817. On the 32-fin lattice of commit
263eeb6, before the driver trim, the same bench gave path_min 115.8 ps, path_max 1,062 ps, span 945.9 ps,
fine_cover 3.498 and select_margin 0.98 (Duty after the keyed enables, and the 32-fin lattice).


The code-step row's bench at ss (``python3 benches/codestep_signoff.py --corner ss --rates 4g0 --clock own
--search-from build/runs/v2_12e9d82/codesteprow_ss_12e9d82/search --run build/runs/codesteprow_ss``, the
tracking run 1,002 CPU s) read its search frames from the run that ``make codesteprow CORNER=ss RATES=4g0
CLOCK=own`` made on commit 12e9d82, whose tracking run was stopped for the par input. Search frames keep par
low, so the par input does not act in them. Search jumps 122.6% or more, no extra or missing pulses, lock
code 5, step ratio 9. Each cell is the narrowest leaf pulse in percent of the period and the edge move
beyond the net change in fine steps, as in Handovers on the 32-fin lattice, whose figures agree within 0.01
in each cell.

.. list-table:: Handovers at the 4.0 GHz lock code at ss, fine cell of commit e82e158
   :header-rows: 1

   * - c-1 to c
     - c to c+1
     - c+1 to c
     - c to c-1
   * - 48.34, 0.45
     - 48.66, 0.21
     - 48.29, 0.03
     - 48.29, 0.90

The changing unit's enable opened 13.79 ps or more after the edge before it.

Not run: ss with doubled wire loads, rates below 4.0 GHz, an even long code such as ss from 46 (where a
first tracking frame can still open search_load on the first tracking edges), and the tt and ff lock codes
on commit e82e158.

Driver trim and ff runs on the 32-fin lattice
---------------------------------------------

With the driver at 6 p and 5 n fins (commit c79acb1, doc/notes/duty-trim.md) the duty bench at ss
(``python3 benches/duty.py --corner ss --run build/runs/f65/duty_ss``, 912 CPU s) gave mean 50.22%, sigma
1.553, duty_hi 54.88% and duty_lo 45.56%, both rows met. The same bench at ff stopped at the operating point
of seed 2 ("timestep too small; initial timepoint: trouble with node ref") at both its steps, and at tt seed
9 stopped at 2 ps and the bench started again at 1.5 ps. Holding the keyed enables, the token and the parking
rails at rest in the operating point (commit 36eef7a's benches/duty.py) did not help at ff (seed 1 then
stopped the same way); a 1 Gohm node shunt in place of 10 Gohm ran seed 1 at ff through (a rerun of its
staged deck in a scratch folder, 171 CPU s), so the bench now takes 1 Gohm. The tt and ff duty runs were
stopped for the CI run, so their figures are those of the CI run.

The block deck of the fine line (benches/blocks_fine.sp, in the model and loop benches) stopped at ff with a
time step too small at 720 ps with its 2 ps step (build/runs/f65b/model_ff), and ran through at 1.5 and 1 ps
in a scratch copy, so it takes 1.5 ps at ff. On the same commit the line bench at ff gave path_min 60.41 ps,
path_max 607.5 ps, span 547.1 ps and fine_cover 3.496, and the jitter bench at ff rj 0.157 ps.

CI run of commit 36eef7a
------------------------

``.ci/run`` on a clean clone of commit 36eef7a (empty HOME, CI=true) ended SIGNOFF FAIL: pytest 461 passed,
logic bench failed_checks 0, but the spec and faults checks failed. At ss the model and offset benches
stopped in the fine block deck ("fine code 0 measured 63.01 and then 63.14 ps, so a code did not load or
settle", the repeat tolerance being 0.1 ps), and a rerun of that deck alone at ss gave the same 63.01 and
63.14 ps. The first edge after the whole-range change from 31 to 0 now comes 0.13 ps late at ss, most
likely because the load now starts from cx through the par multiplexer rather than from out itself (the
next section shows this reading wrong: the late edge followed a reload of the unchanged code 0). Two of
the four faults were caught. This is open; the next step is a faster load path (a wider cx multiplexer, or
out straight into the load gate when par is low), then the model and offset benches at ss and a new CI run.

CI failures of commit 36eef7a mended
------------------------------------

Each failure of that CI run was run again alone at its corner on commit 3ee1fef's benches and circuits
(the circuits of 36eef7a), with up to seven other simulations on the eight cores. Run folders were under
/work/runs, outside the repository.

.. list-table:: Benches after the mends, commit 3ee1fef
   :header-rows: 1

   * - Command
     - Failure in the CI run
     - Figures now
     - cpu_s
   * - fine block deck alone at ss (blocks.simulate_fine, fine_delays)
     - repeat of code 0 at 63.14 against 63.01 ps
     - with the deck ending on the load of code 0 from 31: code 0 63.005 ps first and 62.968 ps after 31,
       code 31 128.477 ps; at tt 43.388 and 43.404 ps, at ff 30.656 ps both, and with fine_small_loads at
       tt 43.421 and 43.423 ps (design review C41)
     - 28 to 33
   * - ``python3 benches/model_bench.py --corner ss``
     - stopped in the fine deck
     - lock cycles 494 and 495 at 2.5 and 4.0 GHz, relock 123, freq_step_relock 620, jitter peaking
       1.224 dB
     - 347
   * - ``python3 benches/static_error.py --corner ss``
     - stopped in the fine deck
     - static_error_lo -3.851 ps, static_error_hi 3.119 ps (offset mean -0.366 ps, sigma 0.745 ps over
       20 seeds)
     - 510
   * - ``python3 benches/duty.py --corner ff``
     - operating point of seed 2 failed at 1.5 and 1 ps (C45)
     - duty_hi 52.22%, duty_lo 48.07% (mean 50.15%, sigma 0.691 points, 10 seeds, 1.5 ps step)
     - 1021
   * - ``python3 benches/loop.py --corner tt``
     - "the stand-in settle searched again" (C42)
     - lock at 55.86 ns at (10,17), lock_error 0.041 ps, step_error 1.92%; blocks from the cache
     - 1116
   * - ``python3 benches/loop.py --corner ss``
     - not reached in the CI run
     - lock at 61.87 ns at (5,20), lock_error 0.453 ps, step_error 5.68%; blocks simulated (279 s)
     - 1216
   * - ``python3 benches/loop.py --corner ff``
     - not reached in the CI run
     - lock at 55.85 ns at (15,21), lock_error -0.581 ps, step_error 1.94%; blocks simulated (328 s)
     - 1554

In the loop bench at tt the start-up search frame ran from 1.86 to 3.86 ns, after the release at 0.74 ns,
and the codes did not move in it. The loop bench's transistor step took 1,096 CPU s at tt, 901 s at ss and
1,207 s at ff, against whole benches of 16.9, 16.3 and 21.3 CPU minutes, blocks included, in the CI run of
commit 5de3fe8. At ff the whole bench took 25.9 CPU minutes with its own blocks, over the loop bench's
line of 25, and 20.4 minutes without them; under signoff the model and loop benches now share the blocks,
and the one that takes the cache first counts their cost. The
fault fine_small_loads now applies (git apply --check). The model bench with it at tt (the patch applied in a
separate worktree, ``python3 benches/model_bench.py --corner tt``) ran through and found no lock: lock cycles
2,561 at 2.5 and 4.0 GHz against 640, and no jitter peaking for want of lock (272 CPU s). The offset bench
with detector_slow_data at ss (``python3 benches/static_error.py --corner ss`` in the same way) gave
static_error_lo -19.14 ps against -8 (offset mean -11.79 ps, sigma 2.03 ps; 639 CPU s).

After the merge of the tracked latch (design review C39), the fine block deck on the merged cell read code 0
at 43.395 and 43.409 ps at tt, 63.014 and 62.976 ps at ss and 30.662 and 30.661 ps at ff (first and after
31), and code 31 at 92.925, 128.487 and 69.559 ps.

CI run of commit 4d5ba58
------------------------

``.ci/run`` on a clean clone of commit 4d5ba58 (empty HOME, CI=true) ended SIGNOFF OPEN, exit 0, in 55
minutes on the eight cores: pytest 465 passed, logic bench failed_checks 0 with its two listed misses, 25 of
27 spec items passed, the two failing being the code-step rows on the pending list, and all four faults were
caught (fine_small_loads with no lock at 2.5 GHz at any corner, 2,561 cycles; detector_slow_data at -19.14 ps
at ss; flow_route_iterations with 46 routing violations; logic_single_read with 7 failed checks). The power
goal was 1.169 mW. The loop bench read its blocks from the model bench's cache at every corner. The benches
counted 248.9 CPU minutes, 193.5 for the rows and 55.4 for the faults, over the budget of 210 (ci-cost in
signoff/pending; doc/datasheet.rst, CI cost). The table is in the README. A first CI run of commit dce9222
stopped in pytest after 9 minutes (design review C43).
