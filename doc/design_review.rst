Design review
=============

The architecture was reviewed before design work by working concrete cases through it by hand. Each finding
below names the failing case, its severity, the fix that the design carries and the run or test that must
show the fix. A second review of the plan added cases C1 and C2. R17, R23, R27 and R31 come from the review of
the first loop and concern the frame and the coarse select loads. R38 to R41 come from the review of the
remaining rows, and C29 from the controller's first run through the flow. The status column says whether
that run exists and what it gave; "not yet run" means the part it tests is not built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Status
   * - R1
     - The housekeeping clock (100 MHz) sampling ckdiv through a synchroniser sees only the alias. At
       4.0 GHz ckdiv is exactly five times clk_hk, so no edge is seen, lor rises in lock and the rate
       reads 0.
     - serious
     - Gray counter on ckdiv, sampled in clk_hk through two flip-flops. lor when unchanged for four
       cycles, rate as the difference over 32 cycles.
     - Logic bench with ckdiv at 500, 400 and 312.5 MHz against clk_hk, commensurate and 100 ppm apart.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): ckdiv at 500, 400 and 312.5 MHz against clk_hk
       exactly and 100 ppm apart for 100 us each, RATE within one count, no lor
   * - R2
     - One upd loading both codes lets an edge see the new coarse and the old fine code, moving it by a
       whole coarse step, so the high phase falls to 38 to 41% at ss and 4.0 GHz.
     - serious
     - Local loading: the fine register loads only while the fine line's input and output are both low,
       each coarse unit's selects only while its forward input is idle.
     - codestep run with the real div8 at tt.
     - run at tt, ss and ff by the code-step row's bench (benches/codestep_signoff.py, doc/runs.rst, Code-
       step bench in sign-off): every handover at the 2.5 and 4.0 GHz lock codes kept its pulse at 42.58%
       or more and every search jump gave one pulse of more than a period; the bench is held out of the
       sign-off for its cost, so code_step_pulse stays in signoff/pending
   * - R3
     - A 4% rate check between consecutive windows restarts the search after every outage, because the
       window holding the outage reads low.
     - serious
     - Compare with the rate latched at lock, skip windows that touch the outage, hold the latched rate
       while lor is high.
     - Logic bench and model relock row with the outage starting mid-window at 4.0 and 3.2 GHz.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): 5 us outages starting at a window start, mid-window and one
       cycle before a window end at 4.0 and 3.2 GHz, no restart, lock back in 91 to 125 reference cycles;
       the model's relock row is not built
   * - R4
     - Relock steps in series come to 288 to 328 cycles against 256.
     - serious
     - Tracking resumes from the held codes at the first returning edge, lock is requalified in parallel.
     - Model relock row at every corner, logic bench outage cases.
     - partly run, logic bench (tb/run_logic.py, build/rtl/logic): relock 91 to 125 reference cycles after 5 us outages and
       155 after 45 ns, against 256; the model's relock row at every corner is not built
   * - R5
     - A reference far above the range ends the gated search on a ninth-period path and raises lock; far
       below, lor flickers and stuck never rises.
     - serious
     - A rate outside 96 to 164 counts raises stuck, which overrides lor.
     - Logic bench at 9.5 GHz and 80 MHz with the ss path table.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): 9.5 GHz and 80 MHz with the ss table raise stuck and
       never lock; 2.39 and 4.11 GHz raise stuck and hold it, with lock low once stuck is up
   * - R6
     - A fine search ending at 0 or 31 restarted the search, so targets in the top 6% of a coarse interval
       ended in stuck.
     - serious
     - Only the combined extreme codes end a search. The fine range is held at 2.4 coarse steps or more.
     - Logic bench sweep of the target across one coarse interval at range ratios 1.5 and 2.0.
     - run (tb/run_logic.py): no restart over 50 targets at range ratios 1.5 and 2.0; fine range measured at 3.2 to 3.4 coarse steps
   * - R7
     - The receivers did not cancel: unequal loads on rx_ref and rx_fb and a generator edge against the
       leaf edge gave 11 to 25 ps of static error.
     - serious
     - Both receivers are one cell with two identical internal branch buffers. ref drives div8 on one
       branch and the detector clock on the other; fb drives the detector data input, whose load equals
       the clock input's. Every bench drives the reference through a copy of the leaf buffer.
     - Offset run at tt, rx_fb driven by the tree, rx_ref loaded by the real div8 and detector.
     - run, offset bench over 20 seeds (benches/static_error.py, in the sign-off): -2.53 to +1.84 ps at tt,
       -3.80 to +3.06 at ss, -2.09 to +1.37 at ff, +4.25 at ss with doubled wire loads, with half the
       largest fine step added; met
   * - R8
     - The path at minimum code came to 208 to 260 ps at ss against 200.
     - serious
     - Gate on its own receiver branch, driver and tree budgeted at 65 ps, unit count set from the
       measured step.
     - Line bench at ss, codes 0 and 47, with each block's delay printed, at wirescale 1 and 2.
     - run (benches/line.py): path at code 0 is 85.2 ps at tt and 122.6 ps at ss with each block's delay printed; wirescale 2 at ss in doc/runs.rst
   * - R9
     - With 2-fin lattice devices the duty spread over some 97 stages is 7% at tt and 14% at ss
       (three sigma) against 5%.
     - serious
     - Lattice devices sized for mismatch, chosen from a duty run at two sizes.
     - Duty of the line at code 47 at tt and ss over 10 seeds at two device sizes.
     - run: the duty bench of the whole chain at (47,31) over 10 seeds, with the 16-fin lattice and the
       driver trim of C20, gives 47.95 to 52.62% at tt, 46.58 to 53.40% at ss, 48.66 to 52.02% at ff
       (recorded; the bench is held out of the sign-off for its cost)
   * - R10
     - The closed loop and sweeps were costed at a 2 ps step while the per-device cost came from 0.5 ps,
       so CI would take over 1,000 CPU minutes.
     - serious
     - CI cost table at about 150 CPU minutes, full sweeps as make targets, each bench timed at ss.
     - One-core time of each bench at ss.
     - run: line bench about 28 CPU minutes at tt and under 31 wall minutes at ss; closed loop 54 CPU minutes at tt, over 30, so the two-run form is the plan for ss and ff
   * - R11
     - A NAND passing one reference pulse is only half a period wide, so the search sample is high only
       for T/2 < path < T.
     - minor
     - The gated pulse rises through the tracking NAND and a hold flip-flop keeps it high until just
       after the next rising edge.
     - div8 and path at ss and ff with the path swept from 0.1 to 7.5 periods.
     - run at ss and ff (studies/search.py): no wrong sample from 0.16 or 0.25 to 7.5 periods; 0.1 period is below the bench's fixed path
   * - R12
     - Floating TSPC nodes leak during a 5 us loss of reference at 125 C and make stray ckdiv or upd edges.
     - minor
     - Keepers on the dynamic nodes and self-starting stages.
     - div8 at ss with a 5 us clock stop.
     - run at ss (studies/div8_stop.sp): no stray edge during either 5 us stop, count right after
   * - R13
     - Lock from reset counts 430 to 590 cycles once a housekeeping crossing and stale samples are counted.
     - minor
     - A decision is exactly three frames and the lock flag does not wait for a housekeeping crossing.
     - Model lock rows at every corner and the logic bench's lock count.
     - partly run: the logic bench locks in 349 cycles from reset; the model rows are not built
   * - C1
     - The rate latched at lock is missing after reset (a rate window is 320 ns, lock takes 88 to 141 ns)
       or stale after a frequency step, so a good lock is dropped and searched again.
     - serious
     - Latch the rate from the first full window that starts after lock and compare only later windows
       with it. The logic bench must hold lock for three windows after reset and after each step.
     - Logic bench, frequency step cases.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): lock held for three windows after reset and after every
       frequency step; RATE_LOCKED is cleared when a search starts
   * - C2
     - A search jump (trial 8 to 12) switches several units while the idle line has unit 9's input high,
       so a turn NAND releasing before the new return path settles sends about 30 ps of false high
       towards the driver.
     - serious
     - Separate selects for forward and turn NANDs, enabled forward first when lengthening and turn first
       when shortening, each latched only while the unit's forward input is idle.
     - Search code jumps added to the code-step run.
     - run at tt (studies/codestep.py --only search): no runt on the 8 to 12 jump; a lengthening jump of 11 to 47 gave 34.3%, which is open

Review of the first loop
------------------------

The first closed loop was reviewed after it landed, by reading the netlists, the recorded runs and the
controller, with short Icarus cases. A further reading of the changed plan added R26 to R31. Estimates in
the failing case were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Status
   * - R14
     - The handover used a fixed step ratio of 12 while the coarse step is 9.3 fine steps at tt, 7.5 to 9.0
       at ss, 10.1 to 10.8 at ff and about 4.8 at ss with doubled wire loads, so an up-handover shortened
       the path while the loop asked for more.
     - serious
     - The step ratio is a register calibrated in every search by a four-decision binary search at the next
       coarse code, with a reset value of 4. A handover goes to (c+1, 32 - ratio) or (c-1, ratio - 1).
     - Logic bench with the measured path tables, slow drift across handovers each way.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): every handover moved the path the way asked
       on the measured tt and ss tables and the stand-in ff and ss_w2 tables; calibrated ratios 10 to
       12
   * - R15
     - A handover at an odd coarse unit lands its coarse and fine parts in different half periods, so one
       edge moves by a whole coarse step (42.4% of the period at ss, 4.0 GHz); an 18-code jump gave 36.1%.
     - serious
     - Both parts of a handover change the same edge. A code override with the clock running walks one
       coarse step and at most four fine steps a frame.
     - codestep handovers in both directions at the lock codes of 2.5 and 4.0 GHz at tt, ss, ff and ss
       with doubled wire loads.
     - fixed in lock: both parts are keyed to one edge (doc/notes/handover-one-edge.md). With each lock
       code's handovers run at its own rate (doc/runs.rst, Handovers keyed to one edge), one edge moved
       at most 0.95 fine steps beyond the net change at tt, 1.62 at ss and 1.71 at ff over the 4.0, 3.2
       and 2.5 GHz lock codes, with every pulse at 47.3% or more, where 7.0 to 9.5 fine steps were
       measured before; at ss with doubled wire loads on the 32-fin lattice at most 1.19 fine steps, with
       pulses of 48.1% or more (doc/runs.rst, Doubled wire loads on the 32-fin lattice). Open beyond lock: the 2.5 GHz lock codes clocked at 4.0 GHz still split (C34);
       the code-step bench is held out of the sign-off for its cost, so code_step_edge and
       code_step_pulse stay in signoff/pending
   * - R16
     - The fine register loaded only while the fine line's input and output were both low, about 50 ps at
       ss and 4.0 GHz with code 31, and one load in an upd-phase sweep was missed; the unit loads were about
       60% wire.
     - serious
     - The fine code loads on an edge of the fine line's own output; device-dominated unit loads.
     - fine_load sweep of the upd phase at ss, ss at -40 C and ss with doubled wire loads, at 2.5, 3.2
       and 4.0 GHz.
     - run (studies/fine_load.py): no missed load and no runt over the upd phase at ss, ss at -40 C and
       ss with doubled wire loads at 2.5, 3.2 and 4.0 GHz, and at tt and ff at 4.0 GHz; doubled wire
       moves the step by 8%
   * - R17
     - In search a coarse select settles through about 14 gates (170 ps at ss, 230 to 270 ps with doubled
       wire loads); the 1 to 2 step read 52 ps at ss with doubled wire and an 11 to 47 jump gave 34.3%.
     - serious
     - Select drivers sized for their fan-out, and the gated pulse leaves only after every select has
       settled.
     - codestep search jumps 11 to 47, 0 to 32, 6 to 32 and 47 to 0 at tt, ss and ss with doubled wire
       loads, each unit's selects checked at launch.
     - run at ss with doubled wire loads and at tt (studies/select_settle.py): no wrong select at the
       launch, least margin 255.5 and 352.5 ps; the code-step row's bench at tt, ss and ff: the jumps 11 to
       47, 47 to 0, 0 to 32 and 6 to 32 each gave one leaf pulse of 112.4 to 125.0% of the period, no runt
   * - R18
     - Nothing in the logic bench failed when the majority filter was removed.
     - serious
     - The bench corrupts chosen reads; one wrong read in three must not change a decision, two must.
     - Logic bench in search and in tracking; the logic fault reduces the filter to one read.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): one inverted read in three leaves the
       decision and two flip it, in search and in lock; the fault that reduces the filter to one read
       fails 8 checks
   * - R19
     - Lock state was cleared only by reset; locked at 2.5 GHz and stepped to 4.0 GHz, tracking walked to
       twice the period with lock high.
     - serious
     - Every restart, loss of lock and loss of reference clears the lock state; eight decisions in one
       direction raise lol and restart the search; a rate change of more than 4% in lock restarts it.
     - Logic bench frequency steps both ways, instant and ramped.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): instant and 1 us ramped steps both ways
       relock on one period and hold lock for three windows; 3.2 to 3.33 GHz restarts on the rate, 3.2
       to 3.30 GHz only through loss of lock
   * - R20
     - The fine search never tried fine 0 at coarse 0, so a period between path(0,0) and path(0,1)
       restarted for ever.
     - minor
     - Both combined extremes go on to tracking, and eight decisions at the extreme restart the search.
     - Logic bench with the target next to path(0,0).
     - run, logic bench (tb/run_logic.py, build/rtl/logic): a target above path(0,0) locks at coarse 0
       without a restart, one below it restarts after eight decisions
   * - R21
     - The fine line's 3 and 4 fin inverters carry about 47 ps of load at code 31 at ss, adding 3.5 to 4
       points of duty at three sigma; the estimate was 55 to 57% at ss against 55.
     - serious
     - Fine inverters resized with the fine line; the duty bench runs the whole chain.
     - Duty bench at code (47,31) over fixed seeds.
     - run: the duty bench of the whole chain from receiver to leaf at tt, ss, ff (46.58 to 53.40%), at ss
       with doubled wire loads (46.36 to 54.14%) and at the four crossings (46.80 to 53.74%), met after the
       driver trim of C20; the bench is in the sign-off, reading one leaf pulse a seed; the single-block runs
       at ss put most of the spread in the coarse line (sigma 1.09 of the chain's 1.14 points), then the
       driver (0.58) and the fine line (0.47)
   * - R22
     - The loop bench started 4.6 ps from lock, crossed no handover and never searched.
     - serious
     - The loop bench starts at least two coarse steps from lock at every corner; a search from reset runs
       on transistors as a recorded run.
     - Loop bench at tt, ss and ff; recorded searches from reset.
     - run, with the start changed by C8: the loop bench's stand-in settle starts two coarse codes from
       lock and crosses two handovers at tt, ss and ff (build/runs/loop_tt, loop_ss, loop_ff); the
       recorded transistor loops from two coarse codes off lock crossed two handovers and locked at every
       corner (loopsettle_tt, _ss, _ff); the search from reset on transistors locked at 4.0 GHz in 466
       cycles (loopsearch_tt_4.0) and at 2.5 GHz in 474 (loopsearch_tt_2.5), each within a cycle of the model
   * - R23
     - One feedback edge in every frame sat a fine step late with no code change: the load enables disturb
       the line.
     - minor
     - The controller's load output is high only in frames whose codes changed, and div8 fires upd only then.
     - Loop bench prints the frame spur.
     - run: div8 fires no upd with load low (studies/div8_frame.py at tt, ss and ff); in the transistor
       loop at tt (build/runs/loop_tt_verify) the largest departure of one frame cycle from the mean was
       0.34 ps, with a load at every decision
   * - R24
     - The sign-off took 3,331 s, 55.5 minutes of it the transistor loop, which three corners would put
       far past CI's limit.
     - serious
     - The loop runs in the two-run form at every corner; every bench under 20 CPU minutes (the loop under
       25), the whole under 210.
     - CI cost table in the datasheet.
     - run, CI of commit 5de3fe8: every sign-off bench under its line (loop 16.9, 16.3 and 21.3 CPU minutes
       at tt, ss and ff; duty 9.6 to 12.1; flow 13.9 on one thread; line 3.5 to 4.5; offset 6.1 to 6.4),
       the whole sign-off about 200 CPU minutes with its four faults, 46 minutes on eight cores. The first
       CI run with the flow, on two threads and with a costlier layout fault, came to 211 and was cut back.
       The code-step row's bench, 30 to 42 CPU minutes a corner with both parities, is held out of the
       sign-off (doc/datasheet.rst, CI cost; C22)
   * - R25
     - The loop deck built the controller with preset parameters and tied clk_hk low.
     - minor
     - No parameters in the controller. The loop bench writes OVERRIDE, RATIO and CONTROL (start in
       tracking) through the register port while rst_n holds the loop, and runs clk_hk at 100 MHz.
     - Loop bench with the product controller.
     - run: the loop bench writes OVERRIDE, RATIO and CONTROL through tb/cosim_ctrl.v with clk_hk at
       100 MHz; on transistors at tt it locked at 57.4 ns with a lock error of 0.53 ps
       (build/runs/loop_tt_verify); the preset path is also a logic bench scenario
   * - R26
     - A ratio calibrated on one coarse pair is read to plus or minus one code while pairs differ by about
       10%, so a handover at another pair can move the path 2.5 fine steps the wrong way.
     - serious
     - Calibrated in every search; a handover moves the path by the step less the ratio plus one, so a
       ratio one low still moves it the right way.
     - Logic bench that calibrates on the largest ss step and drifts across the smallest.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): calibrated on the largest ss step and
       drifted across the smallest, and drift across six handovers each way on every table; worst error
       after a handover 2.26, 3.14, 1.95 and 1.84 ps at tt, ss, ff and ss_w2 against two fine steps of
       2.51, 3.24, 2.01 and 3.50 ps (ff and ss_w2 coarse tables are stand-ins)
   * - R27
     - In search the gated pulse left at cycle 5, about 225 ps after the load at 4.0 GHz, while the slowest
       select chain at ss with doubled wire loads takes 230 to 270 ps.
     - serious
     - The gated pulse leaves at cycle 6, the sample is taken at 7 and read at 8, so a decision is still
       three frames.
     - codestep search jumps 1 to 2, 11 to 47 and 47 to 0 at ss with doubled wire loads.
     - run: launch 437.7 ps after upd at ss and 4.0 GHz; q settles at least 136.5 ps before the read
       (studies/div8_frame.py at tt, ss and ff)
   * - R28
     - Judging every window raised stuck after a 5 us outage that starts mid-window; skipping every window
       that touches an outage never judges an 80 MHz reference.
     - serious
     - Only windows next to a zero-count window are skipped; a nonzero count outside 96 to 164 or a
       flickering lor raises stuck.
     - Logic bench with 5 us outages starting mid-window and the 80 MHz reference.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): 5 us outages at a window start, mid-window
       and one cycle before a window end relock in 91 to 125 reference cycles with no stuck; 80 MHz and
       a 300 MHz reference raise stuck
   * - R29
     - After a step from 2.5 to 4.0 GHz the relock latched a window that was mostly the old rate, and the
       next window restarted a good lock.
     - serious
     - The latched rate is the first whole window that starts after lock rises, kept across a loss of
       reference.
     - Logic bench frequency steps both ways and a reset, lock held for three windows after each.
     - run, logic bench (tb/run_logic.py, build/rtl/logic): lock held for three windows after reset and
       after each frequency step
   * - R30
     - Ten transistor cycles hold no decision, so they cannot show model and transistors agreeing on a
       phase step.
     - serious
     - The transistor part of the loop bench runs at least 56 reference cycles from a phase step.
     - Loop bench at ff timed on one core; recorded phase-step runs.
     - run, with the step of C11: 88.5 reference cycles on transistors hold two corrections three frames
       apart at tt, ss and ff; the model matched the latency in frames exactly and the path change per
       decision within 2.7% at tt, 14.6% at ss and 2.8% at ff (doc/runs.rst); the loop bench took 28 CPU
       minutes at ff on a loaded machine, over its 25; the whole settles after the step are recorded runs
       (make loopstep)
   * - R31
     - Loads enabled only in frames whose code changes still fire at every decision in lock, and the phase
       of upd against the edge at the turn unit was not stated.
     - minor
     - The phase of upd against the turn unit's edge is stated in the datasheet; the loop bench prints the
       remaining spur.
     - Loop bench spur; codestep handovers at ss.
     - fixed: the turn unit's enable is keyed to its own edge. In the code-step runs at the lock codes at
       their own rates it opened 8 to 53 ps after the edge that made its input idle and 70 to 116 ps
       before the next edge at 4.0 GHz, 102 to 147 ps before it at 3.2 GHz and 146 to 172 ps at 2.5 GHz,
       so no phase of upd puts it near an edge (doc/runs.rst, Handovers keyed to one edge). At ss with
       doubled wire loads it opened 16 to 67 ps after that edge and 57 ps or more before the next. The loop
       bench spur is as recorded before.

Review of the complete controller
---------------------------------

The complete controller and the corners were reviewed by running its cases in Icarus on path tables of
their own, the override walk on transistors at ss, and the reset and preset case worked out from the RTL.
None of these fixes is built yet, so each run below is the one that will show the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Status
   * - R32
     - A search whose fine result is under 16 skips the calibration and keeps the ratio it had. At ff,
       locked at 3.2 GHz with a slow drift, the first down-handover of each parity went from fine 8 to 11
       with the reset ratio of 4 and landed 8.3 ps off; at ss with doubled wire loads 2 of 8 seeded tables
       landed 8.1 to 10.0 ps off.
     - serious
     - Every search that can measure the ratio measures it, at the coarse code below when the fine result
       is low.
     - Logic bench drift both ways after a search whose fine result is under 16, on every table.
     - run: ``python3 tb/run_logic.py`` on commit 8bb73fe and its successors (tb/README.md, Results), scenarios low_search_TABLE: calibrated at the code below on every table,
       every handover within two fine steps (worst 1.76, 2.35, 1.10 and 2.76 ps at tt, ss, ff and ss_w2);
       fixed. A search that ends at coarse 0 with a low fine result, or at 47 with a high one, still keeps
       its ratio
   * - R33
     - The learned ratio takes the first decision after a handover as a reversal, so it moves about half
       way to the true ratio per handover. With RATIO written as 4 at tt (true about 9) the 3rd and 4th
       handovers landed -7.0 and -5.9 ps off, at ss the 3rd to 5th -7.4, -6.8 and -6.2 ps.
     - serious
     - Learn from where the dither settles against where the handover landed, with no reversal taken on
       the first decision.
     - Logic bench with RATIO written as 4 and as 20, drift both ways across three handovers of each
       parity; the model follows.
     - run: ``python3 tb/run_logic.py`` on commit 8bb73fe and its successors (tb/README.md, Results), scenarios ratio_4 and ratio_20 at 0.02 and 0.1 ps a frame on every table:
       every later handover within two fine steps but one, the listed miss ratio_20_fast_tt (C25). The
       first decision after a handover is no reversal, and the midpoint is taken back by the drift (C24);
       fixed. The model: see the model's runs
   * - R34
     - Freeze counts as a decision boundary, so a rate restart or a register restart is taken while
       frozen: the codes jump to (32,16) with search high and the leaf gets one pulse in eight until freeze
       is cleared.
     - serious
     - Rate and register restarts stay pending while frozen and are taken after.
     - Logic bench: freeze with a rate change and with a register restart, held four windows, then
       unfrozen.
     - run: ``python3 tb/run_logic.py`` on commit 8bb73fe and its successors (tb/README.md, Results), scenarios freeze_rate_change and freeze_restart: codes and search held
       four windows, one search after freeze is cleared, lock in 369 and 393 cycles; fixed
   * - R35
     - rst_n or CONTROL.enable falling while running switches code, search and load to the preset
       mid-frame, and a CONTROL write with the reference running moves search and up to 24 coarse codes in
       one housekeeping cycle (estimate: a lost pulse at 4.0 GHz).
     - serious
     - Code, search and load change only just after a clk_div edge, in reset too; a move to a preset with
       the reference running walks as an override does.
     - Logic bench monitor on every output change across rst_n, enable and preset writes at three frame
       phases.
     - run: ``python3 tb/run_logic.py`` on commit 8bb73fe and its successors (tb/README.md, Results), scenario mode_changes and the reset and preset scenarios, with the
       monitor codes_on_clk_div_edge now covering load and reset: no violation. The outputs are
       registers on clk_div, shown from the preset only until clk_div first runs; a search preset is
       taken at the next edge, a tracking preset walks; fixed
   * - R36
     - The override walk moves coarse by one and fine by four the same way in one frame. Walking down at
       ss and 4.0 GHz from (14,20) to (4,4) the narrowest leaf pulse was 38.12%.
     - serious
     - Coarse and fine never move one edge the same way in one frame.
     - Logic bench walks both ways across ten coarse codes; code-step walk at ss.
     - run (studies/codestep.py --corner ss --only walk --walk 14,20:4,4 on commit c20e270): 38.12%.
       Fixed in the controller: a walk frame moves coarse by one, fine by up to four, or both only in
       opposite directions. Logic bench walks on every table (walk_TABLE): narrowest pulse at 4.0 GHz
       from the tables 44.13, 41.67, 45.47 and 41.86% at tt, ss, ff and ss_w2. On transistors at ss
       (studies/codestep.py --corner ss --only walk, commit 5cf4616) the walk up keeps 47.76% (47.68% with
       doubled wire loads), but the walk down misses: 36.08% (39.90% with doubled wire loads) with coarse
       first, 36.74% with fine first and 36.24% (39.90%) with each coarse step made as a handover, three
       orders recorded in doc/runs.rst (Override walk with one edge a frame; two more orders of the steps).
       A coarse step down alone moves one edge 11.6 ps beyond the net change at 13 to 12, and one falling
       edge takes a whole coarse step at every step down to an odd code (doc/notes/walk-step-down-pulse.md).
       Open for the walk down, in signoff/pending (walk-step-down). The keyed loads of R15 and R31 are
       built, but the walk was not run again on them. The sign-off code-step row does not include the walk
   * - R37
     - The model's relock after a frequency step counts 0 for a loop that never drops lock.
     - minor
     - A loop that never drops lock counts as not relocked.
     - Model known-answer test.
     - run: tests/test_model.py, test_frequency_step_that_keeps_lock_has_not_relocked (a 0.2 ps step gives
       701 for a limit of 700, a step from 250 to 400 ps gives 616); fixed. The model follows R32 to R36
       and agrees with the controller at every ckdiv edge in 17 cases (tests/test_model_rtl.py)
   * - R38
     - A RATIO or OVERRIDE write on the first clk_hk cycle after reg_rst_n rises is lost with no flag,
       since the registers stay in reset for the two cycles of their synchroniser. A RATIO write of 9 about
       8 ns after the register reset read back 4.
     - serious
     - Every write is taken or refused with a flag that stays until cleared: STATUS[12] reads the
       register side's release, and STATUS[13], reset by reg_rst_n itself, is set by a write before it and
       cleared by writing 1 (doc/notes/register-ready.md). The datasheet states the ready edge.
     - Logic bench: a RATIO and an OVERRIDE write on each of the first four clk_hk cycles after the
       register reset.
     - run: ``python3 tb/run_logic.py`` on commit 50efae1 and its successors, scenarios ready_ratio_1 to 4
       and ready_override_1 to 4: edges 1 and 2 refused with STATUS[13] set, edges 3 and 4 taken; on the
       controller before the change the same scenarios gave 16 failed checks; fixed
   * - R39
     - The code-step row's bench ran only c to c+1 and back at each lock code, one parity of the turn unit.
       At ss and 4.0 GHz the handover from 12 to 13 and back split and gave 36.59%, under 40%.
     - serious
     - The row covers c-1 to c and c to c+1 both ways at each lock code; code_step_pulse stays pending with
       the measured figure until one-edge handovers (R15) meet it.
     - Code-step row at tt, ss, ff and ss with doubled wire loads, both parities.
     - run: ``make codesteprow`` on commit 08078c5 (doc/runs.rst, Code-step row with both parities):
       43.85% at tt, 36.63% at ss (13 to 12), 45.57% at ff and 40.40% at ss with doubled wire loads; the
       row missed at ss. With the keyed loads of R15 the bench's 4.0 GHz runs gave 43.11% at tt and
       40.42% at ss (doc/runs.rst, Handovers keyed to one edge), both met; at ff the 4.0 GHz run of the
       2.5 GHz lock code lost a coarse part (C34) and gave no figure. The bench costs about 33 CPU minutes
       a corner and stays out of the sign-off; open
   * - R40
     - The duty rows' sigma comes from 10 seeds, and the single-block runs suggest a larger one, which
       would leave under 0.1 point of margin at ss.
     - minor
     - A recorded run of 40 seeds at ss and at ss with doubled wire loads checks the sigma; if it is
       larger, the sign-off bench takes more seeds within its cost, or the chain is resized.
     - ``make duty40`` at ss and at ss with doubled wire loads, with the 10-seed figures beside it.
     - run on commit 43d92e6 (doc/runs.rst, Duty bench over 40 seeds): sigma 1.686 points at ss against
       1.137 for the sign-off's 10 seeds, mean plus and less three sigma 55.28% and 45.16%, and 56.44% and
       44.54% with doubled wire loads; both rows miss over 40 seeds. Seeds 1 to 10 are the narrowest ten of
       the 40. The 18 seeds that fit the bench's line also miss, so more seeds cannot meet the rows: the
       chain needs less mismatch, mostly in the coarse line. Open, in signoff/pending (duty-sigma); the
       sign-off bench keeps its 10 seeds until the chain is resized, then takes 20 at ss within its line
   * - R41
     - The driver trim for duty moved the ss lock at 4.0 GHz from coarse 6 to 5, where the handover
       splits, and cut the code-step margin at ss from 2.58 to 0.72 points; neither the trim's note nor the
       datasheet said so, and the datasheet called trimmed figures untrimmed.
     - minor
     - The trim's note and the datasheet record the cost, and each datasheet table names its commit and
       driver.
     - Code-step row at ss and ss with doubled wire loads after any change to the driver.
     - done: doc/notes/duty-trim.md records the cost (0.40 point with doubled wire loads), every measured
       table of the datasheet names its commit and driver, and the code-step row was rerun on the trimmed
       driver (R39 above)

Findings met while building
---------------------------

These faults were found while the controller and the fine line were built and checked, and are kept in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 17 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run or test
     - Status
   * - C3
     - A 30 or 45 ns outage leaves no zero-count window, and the window holding it reads 15 to 23 counts
       low at 4.0 GHz, more than 4% off the latched rate, so it would restart a good lock.
     - serious
     - A window with a sample equal to the one before is not judged; three such windows in a row, or lor
       rising twice within 64 clk_hk cycles, raise stuck (doc/notes/rate-window-gaps.md).
     - Logic bench 30 and 45 ns outages, 300 MHz and flickering references.
     - run, logic bench: no restart after 30 and 45 ns outages; 300 MHz and flicker raise stuck
   * - C4
     - A rate on a limit of the range (2.39 and 4.11 GHz) read 95 and 96 in turn, so stuck rose and fell
       every other window and each fall restarted the search.
     - serious
     - stuck is cleared only by a judged count inside 98 to 162.
     - Logic bench rates 2.39, 2.41, 4.09 and 4.11 GHz.
     - run, logic bench: stuck held at 2.39 and 4.11 GHz, never raised at 2.41 and 4.09 GHz
   * - C5
     - The fine line's step grows along the code (0.7 to 1.5 ps at tt), so a ratio measured in one part of
       the fine range is two to three codes off at the other end; handovers at the ends gave errors of
       3.7 to 5.3 ps against two fine steps of 2.5 to 3.2 ps.
     - serious
     - Handovers from fine 23 and 8, and one learned ratio for each coarse parity
       (doc/notes/handover-mid-range.md).
     - Logic bench drift across handovers with the fine line's measured per-code delays.
     - run, logic bench: worst error within two fine steps on every table
   * - C6
     - A calibration after a fine search pinned at 31, or one that ends at either end of its trial range,
       took a ratio it had not measured and reported it as calibrated.
     - minor
     - Such a calibration is refused: the ratio is kept and calibrated stays low.
     - Logic bench with a fine range under one coarse step.
     - run, logic bench (calibration_narrow_fine): stuck or the reset ratio with calibrated low
   * - C7
     - The first loss-of-lock rule counted every restart towards stuck, so a 1 us frequency ramp that
       outran tracking three times parked the loop for good.
     - serious
     - Only restarts from the extreme codes count towards stuck, as the plan words it.
     - Logic bench frequency ramps both ways.
     - run, logic bench: both ramps relock and hold lock for three windows
   * - C8
     - R22 asks the loop bench to start two coarse steps from lock. Eight tracking decisions one way raise
       loss of lock and search again, so tracking covers at most seven fine steps, and a start two coarse
       steps away in path (18 to 22 fine steps) always ends in a new search at frame 25 (loop model on the
       tt, ss and ff tables).
     - serious
     - The settle starts two coarse codes from the lock code, at the farthest point in path (within seven
       fine steps) from which the model settles in tracking with the path a picosecond either way, so it
       crosses two handovers without a search; a search from reset on transistors covers the rest.
     - Loop bench at tt, ss and ff; recorded transistor loops; model.
     - run: every stand-in settle and every recorded transistor loop crossed two handovers without a
       search
   * - C9
     - The loop bench writes its presets on a burst of fast clk_hk edges while the Gray counter has not
       moved, so the reference monitor raises lor, and lor's first sight on the divided side clears the
       reads, which delays every later decision by a frame. In the first transistor loop lor rose at 10 ns
       and fell at 30 ns, and the second decision came five frames after the first.
     - minor
     - The settle writes on six edges, so lor rises while the loop is still held; the transistor step writes
       no ratio and uses four edges, so lor stays low; the model is given the bench's register reset, clk_hk
       edges and the divider's start-up edge.
     - Loop bench; model against the transistor step and the search from reset.
     - run: the model gives the transistor step's latency at tt and ss and the search from reset's lock
       time (117.7 against 117.4 ns) with the bench's clocks
   * - C10
     - A search whose fine result is under 16 skips the calibration and keeps the ratio it had (the reset
       value of 4 after reset), so the first handover can be about seven fine steps off until a ratio is
       learned, past the two steps of R26. The model saw this in 4 of 200 runs on the ss table with doubled
       wire loads at 4.0 GHz with 0.3 ps of jitter.
     - minor
     - Every search that can measure the ratio measures it, at the coarse code below when the fine result
       is low (R32).
     - Model; logic bench handovers after such a search.
     - fixed with R32 (low_search_TABLE in the logic bench)
   * - C11
     - A phase step of the reference alone moves the line's input and the detector's clock together, so a
       DLL sees it in one sample only and makes no correction.
     - minor
     - The loop bench steps the loop error itself: the transistor deck starts five fine codes from the
       settled code, and the model applies the same step to the path.
     - Loop bench at tt, ss and ff.
     - run: two corrections of the right sign at tt, ss and ff
   * - C12
     - A fine line whose top bit switches half its loads (fine code 16 some 13 ps shorter than code 15)
       still locks within 593 cycles at every corner in the model on the measured tables, and so does
       one with the whole top bit off: a dead fine bit slows the lock but leaves it inside the 640 of the
       lock rows, so no model row catches such a fault.
     - minor
     - None in the design. The planted circuit fault for the model bench must be one that stops the lock.
     - Model bench with the patch applied to a copy (CI of commit 91b3fa3).
     - run: lock_cycles_2g5 590 to 593; that fault was taken out of the sign-off and replaced by the one
       of C13
   * - C13
     - The handover calibration measures a coarse step in fine steps within a four-bit window below the
       fine search's result, so it reads 14 fine steps at most. A wider coarse step leaves the ratio at its
       reset value of 4, the first handover lands ten or more fine steps off, tracking runs eight decisions
       one way, loss of lock starts a new search, and the loop never locks. The fine_cover row (fine range
       at least one largest coarse step) does not guard this, because the loop needs about 2.2.
     - minor
     - None in the design, whose largest coarse step is 9.2 to 9.5 mean fine steps at tt, ss and ff
       (fine_cover 3.29 at its lowest corner). The planted circuit fault for the model bench (the fine
       loads' gate capacitors left at the symbol's 2 fins) takes the fine step to 0.42 of its value.
     - make finemargin on the model bench figures of the CI run of commit d5cc2f2 at tt, ss and ff; model
       bench at ss with tests/faults/fine_small_loads.patch applied to a copy.
     - run: with every fine step scaled by 0.7 the loop locks at every corner, at 0.6 the lock at 2.5 GHz
       fails at tt, at 0.5 and below no corner locks; the fault gives lock_cycles 2561 (no lock) at ss, and
       at tt, ss and ff in the CI run of commit 636d46c, where it was caught
   * - C14
     - At fast devices with a low supply and a high temperature (ff, 0.665 V, 125 C) the block
       measurements placed their sources by the ff timing, about 6 ps a stage, while the stages took about
       7.2 ps, so the path deck ended before the last pulse left the line.
     - minor
     - Fast devices at a lower supply or a higher temperature than the ff corner take the typical source
       timing; supply and temperature are read from signoff's header (doc/notes/crossing-source-timing.md).
     - Model bench at the four crossings (make crossing BENCH=model).
     - run: every model row met at the four crossings (doc/runs.rst)
   * - C15
     - At ss with passives at 0.85, 0.31 ps from the detector's threshold, the sense amplifier's sample
       resolved high 0.75 of a period after q had taken it low, so the block measurement read the sample
       and q apart.
     - minor
     - The block measurements take the decision from q, the output the controller reads. No circuit change:
       a late resolution so near zero error only turns a decision either way.
     - Model bench at ss with rspread and cspread at 0.85.
     - run: met (build/runs/crossing_model_ss_fast_rc)
   * - C16
     - The div8 gate's mode flip-flops power up unset, so in tracking the gate holds back the first one or
       two reference pulses after start-up (two at ss with doubled wire loads), and the supply ramp can raise
       upd for a few picoseconds.
     - minor
     - None in the design, since no edge is judged before the loop is running. Benches that start from
       power-up run a warm-up pulse or frame first; the block deck of the path runs two warm-up pulses, since
       with one the model and loop benches at ss with doubled wire loads lost the first measured pulse
       ("7 pulses left the gate for 8 codes").
     - Line, jitter, power and code-step benches; model and loop benches at ss with doubled wire loads.
     - run: each bench counts its edges and fails on a missing one; with two warm-up pulses the model bench
       at ss with doubled wire loads met its rows (doc/runs.rst, Doubled wire loads after the second
       warm-up pulse; doc/notes/path-deck-warmup.md)
   * - C17
     - Reloading an unchanged fine code delayed the next edge through the fine output stage by 0.33 ps at
       ss; the edge after it was normal. The cause is not traced. The product loads only when a code
       changes, but the first edge after each tracking step may carry this on top of its 2.06 ps fine step.
     - minor
     - None yet (doc/notes/fine-reload-next-edge.md).
     - Jitter bench's first deck (build/runs/jitter_try_ss); the fine block deck on the keyed fine cell.
     - open; on the keyed fine cell the fine block deck's reload of code 0 gave 0.17 ps at ss (C41)
   * - C18
     - A pulse that follows another through the coarse line 200 to 430 ps later is 0.7 to 1.3 ps slower at
       coarse 12 to 47 (tt) than a pulse alone, so the line bench's fine range at coarse 47 reads 1.3 ps
       smaller than before.
     - minor
     - None; the line bench's figures carry it, which errs towards a smaller fine cover.
     - Line bench at tt against the frame bench (doc/runs.rst, Line and loop bench cost).
     - run: fine_cover_ratio 3.21 against 3.29, met
   * - C19
     - Half the largest fine step at ss is 1.20 ps (1.34 ps with doubled wire loads), over the 1 ps that
       the static error budget gives it; doubled wire loads also move the nominal offset at ss from -0.50
       to +0.50 ps, which was put down to the unequal receiver branch loads of fb-path-dummy.
     - minor
     - None; static error keeps 3.7 ps of margin at ss and 3.75 ps with doubled wire loads.
     - Offset bench at tt, ss, ff and at ss with wirescale 2.
     - run: met (doc/runs.rst, Offset bench). The branch-load study (doc/runs.rst, Feedback receiver loaded
       as the reference one) moved the detector's branch by under 0.002 ps when the path branch was
       unloaded, so the move of the nominal offset is one step of the 1 ps vernier and not the branch
       loads (C35)
   * - C20
     - The duty bench's reference reached the receiver at 49.0 to 49.5%, which hid about 1.1 points of
       the chain's stretch of the high time. With a 50% reference the old driver read about 55.5% for the
       mean plus three sigma at ss (five of ten seeds run), over the 55% of duty_high.
     - serious
     - The bench sets the reference's width for 50% at the receiver input in every run and checks it within
       0.1 point. The driver's first inverter goes from 6 and 6 fins to 7 p and 5 n, which centres the
       nominal duty at 50.0% at ss (doc/notes/duty-trim.md, doc/notes/duty-reference.md).
     - Duty bench at tt, ss, ff and ss with doubled wire loads; line bench at ss and ff on the trimmed
       driver.
     - run: duty 53.40% at ss and 54.15% with doubled wire loads; line rows met (path_min 112.7 ps at ss);
       the 4.0 GHz lock at ss moved to coarse 5, where the code-step row read 40.72% (R15)
   * - C21
     - The loop bench's stand-in settle at ff stopped with a time step too small at 6.057 ns (trap, 0.5 ps),
       where a stand-in event fell on the reference source's breakpoint, so lock_corners and
       model_agreement gave no value at ff in the CI run of commit 5ab1d18.
     - serious
     - A stand-in run that stops on its step is made once more at 0.4 ps; any other failure, or a second
       stop, ends the bench (doc/notes/standin-step-stop.md).
     - The failing deck rerun at 0.4, 0.25 and 1 ps; test in tests/test_loop_step.py; the CI run that
       follows.
     - fixed in the bench; the deck ran through at 0.4 ps
   * - C22
     - The code-step row's bench runs 14 frames of the whole core on transistors, 15 to 20 CPU minutes a
       corner on a lightly loaded machine and up to about 1.8 times that with a CI run's load, over the
       20-minute line at ff; ff takes no maximum step above 1.5 ps, with trap or gear, with node shunts,
       gmin, pivot tolerances or more Newton iterations.
     - minor
     - None found: the frames are the fewest that cover the row, and only tt ran at a larger step
       (doc/notes/codestep-cost.md).
     - The bench with larger steps and other solver settings at tt, ss and ff.
     - open: three attempts recorded (doc/runs.rst, Code-step bench: shorter steps); the row is met in the
       recorded runs at every corner and held out of the sign-off, in signoff/pending
   * - C23
     - The controller bench draws its detector noise from one seed for the whole run, so a change to one
       table moves the noise of every later scenario: with the ss table with doubled wire loads measured,
       drift checks on the unchanged tt and ff tables failed (3.17 ps against 2.51, 2.25 against 2.01), and
       with the ff table measured too they passed again.
     - serious
     - Seed the noise at the start of each scenario from its own name (doc/notes/logic-bench-shared-noise.md);
       the handover errors themselves are R32 and R33.
     - Controller bench on the measured tables, each scenario's result unchanged when another table changes.
     - fixed: the seed is made from the scenario's name and the table's index at every reset (commit
       8bb73fe). With it the tt drift passes and the drift at ff at 4.0 GHz first failed at 2.27 ps with
       the learning of the time, which is C24
   * - C24
     - The learned ratio is biased by the drift: the dither moves on while the loop settles after a
       handover, so the midpoint of its reversals is late by the drift over those decisions. At 0.1 ps a
       frame (about 0.3 fine code a decision at ff) the ff drift at 4.0 GHz landed 2.27 ps off against
       2.01 ps, and after RATIO written as 4 the second handovers at ff and ss_w2 landed 2.22 to 3.92 ps
       off.
     - serious
     - The midpoint is taken back by the drift rate that the loop showed on its climb to the handover,
       eight fine codes over the decisions they took, counted over the decisions since the handover
       (doc/notes/learning-drift.md).
     - Logic bench drift and ratio scenarios on every table.
     - fixed: ff drift worst 1.34 ps, every ratio scenario within two fine steps but C25
   * - C25
     - A search calibrates its ratio from two codes read about four decisions apart, so a drift during the
       search moves the ratio: after a ratio of 20 raised lol in a drift of 0.1 ps a frame at tt, the
       search took 9 against 10.5 to 11.8, and the first odd handover landed 2.78 ps off against 2.51 ps.
     - minor
     - Not fixed. The first handover of each parity learns the ratio again; a slow drift (0.02 ps a frame)
       gives no miss.
     - Logic bench ratio_20_fast_tt.
     - open: listed miss in tb/known_misses.txt
   * - C26
     - The reset ratio of 4 is 6.5 to 9 codes under the ratios of the measured tables (10.5 to 12.9), so
       a start in tracking with no RATIO write, or a write of 4, lands the first handover 7 to 9 codes off
       and in a slow drift makes a run of eight decisions: lol rises and the search restarts (ratio_4_slow
       at tt, ss and ss_w2).
     - minor
     - Not changed. The search that follows measures the ratio. Raising the reset value towards the least
       measured ratio would keep that run under eight; it is kept at 4 until the crossings' ratios are
       read.
     - Logic bench ratio_4_slow_TABLE.
     - open
   * - C27
     - With the outputs made registers on clk_div (R35), the loop bench at tt stopped with no lock: div8
       gives a ckdiv edge as the supply ramps, before the presets are written, so the controller showed
       the search start and reached the preset two frames late with search high, and the stand-in fit read
       a leaf edge of the search start.
     - serious
     - The preset shows at once until the second clk_div edge after the register reset, and a start in
       tracking held at its preset leaves reset straight into tracking (doc/notes/loop-bench-late-preset.md).
     - Loop bench at tt; model against the controller in Icarus with a start-up edge before the writes.
     - fixed: the loop bench at tt met its rows (lock_tt -0.479 ps, model_agreement 1.435%, with the model
       before the repairs); test_preset_written_after_a_start_up_edge agrees at every edge
   * - C28
     - The logic bench's drift_ss_pairs took the calibrated flag from bit 8 of RATIO, which is bit 0 of the
       odd pair's ratio, so its check calibrated_on_large_step passed on an odd ratio whether or not the
       search had calibrated.
     - minor
     - Read bit 15, the calibrated flag (doc/notes/logic-bench-calibrated-bit.md).
     - Logic bench drift_ss_pairs.
     - fixed: calibrated 1 with ratio 11 at coarse 12/13, the check passes
   * - C29
     - STATUS[0] and STATUS[3] were built from the lor output, whose stuck mask holds park_stuck and
       rate_stuck_sync on clk_div, so a register read could catch an unsynchronised bit. The flow's first
       run, with only the listed crossings exempt, gave -1555 ps of setup slack at the slow library on
       reg_rdata[0] from div_run.
     - serious
     - STATUS takes lor from clk_hk terms alone; the lor output keeps its mask and is held to 30% of the
       clk_div period from both clocks (doc/notes/status-lor-crossing.md).
     - Flow bench; logic bench.
     - fixed: the flow bench met every slack row with only the listed crossings exempt; logic bench
       failed_checks 0
   * - C30
     - At tt the handover pair below the 4.0 GHz lock code, 9 to 10 and back, splits (8.64 and 7.67 fine
       steps beyond the net change), where the records said that tt does not split.
     - minor
     - None here; one-edge handovers (R15) are the fix.
     - Code-step row with both parities at tt.
     - fixed: with the keyed loads the pair 9 to 10 and back moved one edge 0.53 and 0.71 fine steps, with
       pulses of 48.86% and 48.50% (doc/runs.rst, Handovers keyed to one edge)
   * - C31
     - Whether a handover splits depends on how its first code was reached: at ff, (16,23) to (17,15) moved
       one edge 8.67 fine steps when (16,23) was reached by a coarse step in one frame, and 0.60 when it
       was the first code after the supply ramp.
     - minor
     - None here; the one-edge handover runs must start each pair from a code reached by tracking.
     - Code-step row with both parities at ff against the run of commit 18cb4ba.
     - closed: the code-step bench now starts every block of handovers from a search frame and a tracking
       frame at the block's first code, and with keyed loads no handover at a lock code at its own rate
       split (C32; doc/runs.rst, Handovers keyed to one edge)
   * - C32
     - With keyed enables a tracking frame that moves the coarse code by more than one stalls: a unit past
       the turn has no edge to key its load to, so the move advances about one unit a token. The code-step
       bench's first run with keyed enables went from coarse 4 to 12 in one tracking frame at ss, unit 12
       never opened its enable, and the bench stopped; at tt the same move left pulses of 17.6%.
     - serious
     - The controller never moves the coarse code by more than one in a tracking frame (its walks, R35
       and R36); the code-step bench moves between its blocks of handovers with a search frame
       (doc/notes/handover-one-edge.md).
     - Logic bench walk checks; code-step bench at tt, ss and ff.
     - fixed: the bench's blocks run from a search frame (doc/runs.rst, Handovers keyed to one edge)
   * - C33
     - The code-step bench's edge move is taken against each frame's own net change, so a coarse part that
       never loads is not seen: the stalled run of C32 read at most 1.28 fine steps.
     - serious
     - The bench checks each handover's path change against the search paths, within 4.5 fine steps,
       and stops when it misses.
     - tests/test_codestep_signoff.py (a handover whose coarse part never loaded).
     - fixed: test passes
   * - C34
     - The keyed loads hold one edge only while the path is shorter than about a period plus the token's
       delay: the handovers at the 2.5 GHz lock codes clocked at 4.0 GHz (about 1.6 periods) still move one
       edge by 8.5 to 8.9 fine steps at tt and ss, with pulses of 40.42% (ss) and 43.11% (tt).
     - minor
     - None built. Tracking holds such a path only out of lock; the edge row is judged at each lock code's
       own rate, and the pulse row keeps the 4.0 GHz runs of R39 (doc/notes/handover-one-edge.md).
     - Code-step bench with --clock both.
     - open: listed in signoff/pending (code_step_edge)
   * - C35
     - C19 put the move of the nominal offset with doubled wire loads down to the unloaded path branch of
       the feedback receiver; unloading that branch moves the detector's branch by under 0.002 ps at every
       corner (0.0003 ps at ss with doubled wire loads).
     - minor
     - C19 names the vernier step as the cause.
     - make branchload at tt, ss, ff and ss with doubled wire loads.
     - run: recorded (doc/runs.rst, Feedback receiver loaded as the reference one)
   * - C36
     - Five decks copy the feedback side with its path branch on wire only, where the core now has rxload
       on it: benches/jitter_path.sp, benches/blocks_path.sp, studies/search.sp, studies/offset.sp and
       studies/div8_frame.sp.
     - minor
     - None; by the branch-load figures the effect on the detector's branch is under 2 fs.
     - make branchload.
     - open: listed, not changed
   * - C37
     - The sign-off loop bench imports benches/loop_full.py, which the study targets loopfull, loopsearch,
       loopstep and swaps also run, so a change made there for a study can move loop bench figures.
     - minor
     - The README's target table says which studies run sign-off code.
     - Reading of the imports.
     - open: listed
   * - C38
     - The duty bench draws each seed's thresholds for every device in netlist order, so the devices that
       the keyed enables added to each coarse pair gave the lattice other draws from the same ten seeds:
       at ss the sigma rose from 1.137 to 1.86 points and both duty rows missed (55.07% and 43.91%), as
       the 40-seed run had predicted for the 16-fin lattice (R40, duty-sigma).
     - serious
     - Lattice NANDs of 32 fins with 8-fin select drivers, which halves the coarse line's share of the
       mismatch, and a driver trim for the mean.
     - Duty bench at ss, tt and ff; line, model, jitter and power benches on the resized lattice.
     - run: sigma 1.547 at ss with the 32-fin lattice (doc/runs.rst, Duty after the keyed enables, and
       the 32-fin lattice); the trim and the final figures are in the CI run
   * - C39
     - A restart from tracking keeps the old fine code for the first search frame when the last tracking
       pulse at the fine output rises before tok and falls after upd has risen: seen is set, which blocks
       search_load, and the sample latch had closed before tok rose, so armed never rises. At ss from
       coarse 36 the register held 11 at the launch (path 5.16 fine steps off), at tt from (47,31) it held
       31 (14.90 fine steps off); the cell of commit ebde0a7 missed in the same way at ss from 36. At the
       4.0 GHz lock codes the line is idle 448 to 541 ps before upd and the register loaded 16 at every
       corner.
     - serious
     - search_load is blocked by a latch, tracked, set while armed or par is high in the token window and
       cleared by pendb outside it, in place of seen; the window follows tok through the second inverter
       of the delay chain (doc/notes/fine-track-to-search.md).
     - make tracksearch (studies/track_to_search.py) at tt, ss and ff.
     - fixed in the cases run: the register held the start code 16 at the first launch, within 0.4 fine
       steps, at ss from 5, 36 and 47 and at tt from (47,11) and (47,31), and on the cell before par set
       tracked at tt from 10 and ff from 16 (ff with a 1 ps step, C47). Open: C46; ss with doubled wire
       loads and rates below 4.0 GHz not run (doc/runs.rst, Search load blocked by the tracked latch)
   * - C40
     - A start in tracking straight from the supply ramp leaves selects of units past the turn as the ramp
       set them, since a tracking frame keys the loads of the turn unit alone: from (10,8) at tt every leaf
       pulse from the third frame was 31% of the period, and from (47,8) at ss no leaf pulse came in the
       first three frames. The loop bench's transistor deck starts in this way.
     - serious
     - The controller runs the first frame after start-up in search whatever the preset, so every select
       loads it; tracking starts when search has fallen. The model follows.
     - Logic bench; tests/test_model_rtl.py and tests/test_model.py; loop bench in the CI run.
     - fixed in the controller (logic bench failed_checks 0, 461 tests pass); on transistors the loop
       bench at tt then stopped on its own check (C42), and after that check was mended it locked at tt
       (doc/runs.rst, CI failures of commit 36eef7a mended)
   * - C41
     - The fine block deck ran codes 0 to 31 and then 0 twice with an upd before every pulse, so its last
       pulse, the repeat check, followed a reload of the unchanged code 0. On the keyed fine cell the reload
       delays the next edge by 0.17 ps at ss (C17), over the 0.1 ps repeat tolerance, and the model and
       offset benches at ss stopped in the CI run of commit 36eef7a.
     - serious
     - The deck ends on the first pulse after code 0 is loaded again from 31, so that the repeat, like
       every code's own pulse, is the first after its load (itadel/blocks.py, FINE_SEQUENCE;
       doc/notes/fine-reload-next-edge.md). A first fix that dropped the reload and kept a last pulse
       with no load before it compared unlike pulses: at tt such a pulse came 0.07 ps early, and with the
       fault fine_small_loads 0.10 ps, so the faulty model bench stopped instead of failing its rows.
     - tests/test_blocks.py; the fine deck at tt, ss and ff and with fine_small_loads at tt; the model and
       offset benches at ss.
     - fixed: the repeat of code 0 differs from the first by 0.016, 0.037 and 0.000 ps at tt, ss and ff,
       and by 0.002 ps with fine_small_loads at tt, where the faulty model bench ran through and found no
       lock (2,561 cycles at both rates; doc/runs.rst, CI failures of commit 36eef7a mended)
   * - C42
     - The loop bench's stand-in settle failed on any high level of search after the release, so the
       start-up search frame of C40 stopped it at tt ("the stand-in settle searched again") and lock_tt,
       lock_corners and model_agreement had no value in the CI run of commit 36eef7a.
     - serious
     - After the release search may be high once, for one frame and a period at most, starting within two
       frames; a second, longer or later search still fails the bench (benches/loop.py,
       check_one_search_frame; doc/notes/loop-bench-start-up-search.md).
     - tests/test_loop_step.py; the loop bench at tt, ss and ff.
     - fixed at tt: lock in 55.86 ns, lock_error 0.041 ps, step_error 1.92% (doc/runs.rst, CI failures of
       commit 36eef7a mended)
   * - C43
     - Under signoff the model and loop benches each simulated the blocks at every corner, 4.4 to 7.3 CPU
       minutes each, since the shared cache's key hashed signoff's netlist file, whose first comment names
       the bench.
     - minor
     - The key takes the files the netlist file includes and its lines other than comments
       (itadel/blocks.py, cache_key; doc/notes/blocks-cache-key.md).
     - tests/test_blocks.py; blocks_cached in the loop and model benches of the CI run.
     - fixed in the key (a first CI run, of commit dce9222, stopped in pytest on the fresh clone, since
       the key read build/cells before the netlists were made; mended in 4d5ba58); the CI run shows
       whether the benches share
   * - C44
     - The planted fault fine_small_loads no longer applied, since the parking rails changed a comment line
       in its context, so the fault was never planted and counted as not caught.
     - serious
     - The patch made again from the present cells with the same change and first lines
       (doc/notes/fault-patch-stale.md).
     - The faults check of the CI run; git apply --check on the four patches.
     - fixed: the four patches apply to the present tree; the CI run shows the catches
   * - C45
     - At ff the duty bench's operating point failed for seed 2 in every stepping that ngspice has (gmin,
       source and transient), with shunts of 1e8 to 1e10 ohm and with no held nodes at all. Mismatch in
       div8's clock gate alone (8 devices) was enough to make it fail.
     - serious
     - The clock gate's two nodes start the operating point at the levels that the reference's first
       level gives them (gated low, gate_na high), which are the levels the operating point takes where it
       converges (benches/duty.py, GATE_START; doc/notes/duty-bench-start.md).
     - tests/test_duty.py; the duty bench at ff.
     - fixed: the duty bench at ff ran all ten seeds, duty_hi 52.22% and duty_lo 48.07% (doc/runs.rst, CI
       failures of commit 36eef7a mended)
   * - C46
     - The first tracking frame after search on a long path can open search_load while its first edges are
       in the fine line: from ss coarse 47, on the tracked latch before par set it, no rise of cx came
       within tok (the first edges reached the fine output after 1395 ps, the first rise of cx at 1504.7
       ps) and search_load opened the register at 1457.8 ps, mid half period. The code did not change in
       that frame, so nothing moved.
     - serious
     - par sets tracked, which closes the case when the changing unit is odd. With par low (an even unit)
       such a frame can still open search_load on its first tracking edges, as the cell with seen could
       from the fall of upd.
     - make tracksearch CORNER=ss COARSE=47; a restart into tracking from an even long code (ss from 46),
       not yet run.
     - open for par low; no run has met it (fine-track-to-search in signoff/pending)
   * - C47
     - make tracksearch at ff stopped with "timestep too small" at the 1.5 ps step (singular matrix at
       xcore.xcoarse.x23.de_x, about 1.06 ns into the first search frame).
     - minor
     - The study takes --step; at ff it ran through with 1 ps.
     - make tracksearch CORNER=ff with a 1 ps step.
     - worked round in the study; the cause at 1.5 ps is not traced
   * - C48
     - tok carries the load of every keyed enable: seven fins of gate added on tok (pendb and search_load
       straight on it) delayed its rise by 0.9 ps at ss from coarse 36, which moves every keyed load in
       the lattice.
     - minor
     - pendb and search_load take tok from the second inverter of the fine cell's delay chain, adding 2
       fins on tok instead of 7.
     - make tracksearch at ss; the code-step row at ss on the final cell.
     - fixed: the handovers at the ss lock code read within 0.01 of the figures before (doc/runs.rst,
       Search load blocked by the tracked latch)
   * - C49
     - README and datasheet showed the narrowest-pulse row as met or not measured, leaving out the override
       walk's 36.74% at ss.
     - minor
     - Both now name the walk's miss.
     - Read against signoff/pending.
     - fixed
