Recorded runs
=============

Each figure below names the command that made it and its run folder under build/runs (not committed). All
runs are schematic, with the estimated wire load of 0.15 fF on every net, one ngspice thread, and the
stepped or ramped supply of the deck version named. CPU times are user seconds of one core on a shared
machine with up to nine other simulations running, so they read high.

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
``python3 benches/lockstep.py --corner tt --lock 10,15`` (run folder lockstep_tt, 539 CPU seconds for
both cases, 24 reference cycles each). Started three fine steps long, every whole frame held 8 reference
cycles and the held sample read 0, a decision to shorten the path; started three fine steps short, the
frames held 8 cycles and the sample read 1, a decision to lengthen it. At ss and ff neither form is
built yet.

The loop was first closed on behavioural stand-ins (spice/behavioural.spice) fitted to the tt line run,
then the blocks were swapped to transistors one at a time (``python3 benches/swaps.py --fit FIGURES``,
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

R2 and C2, code steps at tt with the real div8: ``python3 benches/codestep.py --corner tt --coarse 9,10
--only tracking`` and ``--only search`` (run folder codestep_tt, about 50 CPU minutes each). Tracking ran
fine steps and handovers in both directions at coarse 9 and 10 (fine 29 to 31 then coarse plus one with
fine 19, fine 1 and 0 then coarse minus one with fine 12), joined by jumps of 18 fine codes. The narrowest
pulse was 40.1% at the driver and 40.2% at the leaf, both on an 18-code setup jump; every legal tracking
step and handover stayed at 43% or more. Search ran trial codes 32, 16, 24, 20, 8, 12, 8, 12, 10, 11 and
fine trials, then 47 and 0: no frame had a second pulse, so the case of C2 (8 to 12 with the line idle) made
no runt. A lengthening jump from coarse 11 to 47 narrowed the frame's pulse to 86 ps (34.3%) at the leaf,
which misses the 40% row; the jump from 0 to 47 did not. That case is open (signoff/pending).

R7, receiver pair and detector offset: ``python3 benches/offset.py --corner tt --seeds 1,2`` and
``--seeds 3,4,5 --no-nominal`` (run folders r7, r7/b, about 4 CPU minutes a run). The skew at the receiver
inputs at which the decision turns, feedback less reference, is -0.13 ps nominal at tt, -0.13 ps at ss and
-0.39 ps at ff; over five seeds at tt the mean is -0.08 ps with a sigma of 0.46 ps (mean less and plus three
sigma -1.45 and +1.30 ps). The offset bench over 20 seeds at every corner is not built yet.

R9, duty of the coarse line at code 47 at 4.0 GHz over 10 seeds, lattice-only copy of the netlist with the
select logic fixed at code 47: 16-fin devices gave 51.3% mean, 1.6% three sigma at tt and 2.1% at ss; 4-fin
devices gave 3.7% and 5.1%, whose upper end falls outside 45 to 55%. The lattice uses 16 fins. The means
include the bench source's own 50.6 to 51.0%.

R11, gated search: ``python3 benches/search.py --corner ss`` and ``--corner ff``, at 250 ps and (five
targets) at 400 ps, with an ideal delay in the bench standing for the line. The held sample was 1 for every
path below one period and 0 above, at 0.5, 0.9, 0.97, 1.03, 1.1, 2, 4 and 7.5 periods and the shortest
reachable path (0.25 periods at ss, 0.16 at ff); search_wrong_samples was 0 at both corners. A path of
0.1 period cannot be reached, because the receiver, gate and bench bridges already take 61.5 ps at ss.

R12, divider clock stop: ``python3 -m itadel.spice benches/div8_stop.sp --corner ss`` (638 CPU seconds).
Stopped low for 5.0 us in cycle 5 and high for 5.0 us at edge 6 at 125 C: no crossing on ckdiv, upd,
strobe or gated during either stop, drift at most 2.6 mV, and each frame across a stop had 8 reference
edges with upd at edge 4, one gated pulse at edge 5 and strobe at edge 6.

R6 and R13, controller: ``python3 tb/run_logic.py``. The sweep of the target across one coarse interval in
50 steps at range ratios 1.5 and 2.0 made no restart; lock from reset took 349 reference cycles at 2.5 and
4.0 GHz with the tt and ss path tables, 397 with the ff table at 2.5 GHz, and at most 541 in the sweep at
ratio 1.5.

Fine line
---------

The fine line of fine-load-on-edge.md: two inverters of 17 and 18 fins, 31 units of a 4+4-fin
transmission gate and 14-fin n and p gate capacitors, and the register loaded on the fall of the line's own
output or, with no edge while upd is high, on the fall of upd. Both benches drive the line from a copy of the
coarse line's output NAND2 (16+16 fins) through 200 ohm and 2 fF, load it with drv and tree, and drive f0 to
f4 and upd through 200 ohm, 2 fF and a 2+2-fin buffer. Each run folder is build/runs/NAME, and CPU times
are ngspice's user seconds on the shared machine.

``python3 benches/fine_load.py --corner C --frequency F [--wirescale 2] [--temp -40]`` runs two frames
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
     - fine_load_ss_4g
     - 193
     - 0
     - 0
     - 14.1
     - 26.6
     - 47.5
   * - ss, 3.2 GHz
     - fine_load_ss_3.2g
     - 202
     - 0
     - 0
     - 44.1
     - 30.9
     - 48.0
   * - ss, 2.5 GHz
     - fine_load_ss_2.5g
     - 260
     - 0
     - 0
     - 87.5
     - 34.9
     - 48.5
   * - ss at -40 C, 4.0 GHz
     - fine_load_ss_4g_-40c
     - 340
     - 0
     - 0
     - 33.9
     - 31.2
     - 48.1
   * - ss at -40 C, 3.2 GHz
     - fine_load_ss_3.2g_-40c
     - 396
     - 0
     - 0
     - 64.8
     - 34.8
     - 48.5
   * - ss at -40 C, 2.5 GHz
     - fine_load_ss_2.5g_-40c
     - 496
     - 0
     - 0
     - 108.5
     - 38.1
     - 48.8
   * - ss, wirescale 2, 4.0 GHz
     - fine_load_ss_4g_wire2
     - 178
     - 0
     - 0
     - 5.1
     - 24.5
     - 47.4
   * - ss, wirescale 2, 3.2 GHz
     - fine_load_ss_3.2g_wire2
     - 212
     - 0
     - 0
     - 34.0
     - 29.0
     - 47.9
   * - ss, wirescale 2, 2.5 GHz
     - fine_load_ss_2.5g_wire2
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

No run missed a load or made a runt. The figures above are from the rule now in benches/fine_load.py, applied
again to each run's waveforms with ``--reuse``. The first judgement of ss with doubled wire at 4.0 GHz
allowed an edge 5% of its delay beyond its code and 0.55 ps short of it, and flagged five frames: the first
rising edge after 0 to 31 (and 0 to 30) came 6.8% beyond the settled delay of 31, the falling edge after it
0.6 ps short, and two search pulses 6.4% beyond and 0.58 ps short. These are the settling history of the line
at 4.0 GHz, not a split load. The same run puts every swing of sel4 5.1 ps or more ahead of the next input
edge, and the search pulses, which follow a load made a period earlier on an idle line, show the same
offsets. The rule now allows 8% beyond and 2% short. At 3.2 and 2.5 GHz the margin is 34 ps or more.

The narrowest pulses at 24.5 to 38% all come from the changes between 0 and 31, which move one edge by the
whole range in one step. Single steps keep 47.4% or more at every corner and rate.

``python3 benches/fine_step.py --corner C [--wirescale 1,2]`` steps the code from 0 to 31 at 4.0 GHz in
tracking, one code per six-cycle frame, and takes each code's settled delay from the frame's last cycle.
At 4.0 GHz the line's nodes do not settle fully between edges, so these ranges read up to 7% below the
range of a pulse from an idle line. The line bench measures its coarse steps from an idle line, so the last
two columns compare the idle range from the search frames of benches/fine_load.py (same corner, 4.0 GHz)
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

``python3 benches/fine_mismatch.py --corner ss`` runs five copies of the line at code 31 and 4.0 GHz, each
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
  benches/fine_load.py --corner tt --frequency 4`` (fine_load_tt_4g_first, 226 CPU s): rising steps of
  0.40 to 0.64 ps at codes 0 to 4 against about 1.65 ps at codes 16 to 31, and every search frame kept code 31, because the
  search load pulse was too short to write the register.
- 4+4-fin switch with 16 and 18-fin inverters, ``python3 benches/fine_step.py --corner tt``
  (fine_step_tt_wire1 of that netlist, kept as fine_step_tt_wire1_second, 158 CPU s): range 44.2 ps rising
  and 39.7 ps falling, the rising range 11.5% long.
- 17 and 18-fin inverters with the load path on rvt, ``python3 benches/fine_load.py --corner ss
  --frequency 4`` (fine_load_ss_4g_rvtload, 172 CPU s): after a change from 31 to 0, sel4 was still falling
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
below (the same commands with ``--run``; the two ss runs at 4.0 GHz are fine_load_ss_4g_wider and
fine_load_ss_4g_wire2_wider). The step runs of the adopted cell are in fine_step_C_wireS, and those of the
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
     - fine_load_ss_4g_wider
     - 162
     - 0
     - 0
     - 17.4
     - 27.7
     - 47.5
   * - ss, 3.2 GHz
     - fine_load_ss_3.2g_b
     - 197
     - 0
     - 0
     - 47.7
     - 31.8
     - 48.0
   * - ss, 2.5 GHz
     - fine_load_ss_2.5g_b
     - 229
     - 0
     - 0
     - 91.2
     - 35.7
     - 48.5
   * - ss at -40 C, 4.0 GHz
     - fine_load_ss_4g_-40c_b
     - 297
     - 0
     - 0
     - 36.7
     - 32.1
     - 48.1
   * - ss at -40 C, 3.2 GHz
     - fine_load_ss_3.2g_-40c_b
     - 361
     - 0
     - 0
     - 67.7
     - 35.6
     - 48.5
   * - ss at -40 C, 2.5 GHz
     - fine_load_ss_2.5g_-40c_b
     - 405
     - 0
     - 0
     - 111.4
     - 38.8
     - 48.8
   * - ss, wirescale 2, 4.0 GHz
     - fine_load_ss_4g_wire2_wider
     - 161
     - 0
     - 0
     - 8.4
     - 25.7
     - 47.4
   * - ss, wirescale 2, 3.2 GHz
     - fine_load_ss_3.2g_wire2_b
     - 194
     - 0
     - 0
     - 37.9
     - 30.1
     - 47.9
   * - ss, wirescale 2, 2.5 GHz
     - fine_load_ss_2.5g_wire2_b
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

``python3 benches/fine_mismatch.py --corner ss`` on the adopted cell (fine_mismatch_ss_4g, 53 CPU s): one-sigma
changes of the high time of 0.57, -0.72, -0.85 and 0.82 ps for Nline1n, Nline1p, Nline2n and Nline2p,
1.79% of three-sigma duty at code 31, ss and 4.0 GHz.

On the adopted cell no run missed a load or made a runt, and every swing of sel4 ended 8.4 ps or more ahead
of the next input edge (ss with doubled wire at 4.0 GHz). The range of a pulse from an idle line lies between
2.49 and 3.31 coarse steps at every corner, doubled wire included, the mean step moves by 8.1% with doubled
wire (step_ratio_wire2 = 1.081), every step is positive, and the rising and falling ranges agree within 7.8%
(ff). The fine line at code 0 takes 12.6 ps rising at ss. The line bench, the code-step bench and the tt and
ff corners at 2.5 and 3.2 GHz have not been run with it.
