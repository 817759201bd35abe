Itadel datasheet
================

Itadel is a zero-delay clock-deskew delay-locked loop for an SoC clock tree on the ASAP7 predictive
FinFET kit at 0.7 V, from 2.5 to 4.0 GHz. It delays the reference so that a tree leaf rises exactly one
reference period after it. A binary search with a one-in-eight gated pulse sets a 48-unit NAND-lattice
coarse line and a 31-load fine line, and bang-bang tracking with a majority of three holds them. This is a
pre-layout design: every figure is from the schematic with estimated wire loads, and nothing is drawn.

Operation
---------

The controller runs on the divided clock (reference over 8). A frame is eight reference cycles, and cycle
0 is the reference rising edge on which ckdiv rises. The controller changes coarse, fine, search and load
30 to 50 ps after that rise, and they hold for the frame. In a frame with load high, upd is high for one
reference period from cycle 4 and loads the new codes; a frame with load low has no upd, so a held code
adds no spur. In search the gated pulse rises with the reference edge of cycle 6 through the same NAND that
passes the clock in tracking, and a hold flip-flop keeps it high until just after cycle 7, so it is at
least one period wide. The coarse selects thus have two periods from upd to the launch. Strobe makes the
detector keep the sample taken at cycle 7, which the controller reads at the ckdiv rise of cycle 8. In
tracking the gate passes every pulse, with upd and strobe as in search. Every read is valid, and a
decision is the majority of three reads, so it takes exactly three frames (24 reference cycles).

The search sets the coarse code in six binary decisions with the fine code at 16, then the fine code in
five. It then measures the step ratio, one coarse step in fine steps, by a four-decision binary search for
the same delay at the next coarse code, or at the coarse code below when the fine result is under 16, and
tracking starts there. Only a search that ends at coarse 47 with a high fine result, or at coarse 0 with a
low one, keeps the ratio it had. Tracking moves the fine code one step a
decision. A decision for more delay at a fine code of 23 or more hands over to the next coarse code at
the fine code plus one less the ratio, and a decision for less delay at 8 or less hands over to the coarse
code below at the fine code less one plus the ratio. The path then moves by the step less the ratio plus
one fine step, in the direction asked for, as long as the ratio is no larger than the step. Handovers
leave the fine range at its middle because the fine step grows along the code (doc/notes/handover-mid-range.md).
Lock is raised after two reversals of the tracking decision.

Coarse steps alternate by about 5% between even and odd units, so the controller keeps one ratio for
handovers above an even coarse code and one above an odd one. The search sets both. After each handover the
controller takes the first two reversals of the decision, whose midpoint is where the path meets the target,
and from the distance between that midpoint and the code the handover went to it learns the ratio of that
pair's parity. The first decision after a handover turns back whenever the ratio was wrong, so it is not
taken as a reversal. A drift moves the dither on while the loop settles, so the midpoint is taken back by
the drift rate that the loop showed on its climb to the handover (eight fine codes over the decisions they
took), counted over the decisions since the handover. A wrong ratio (a RATIO write, a start in tracking, or
a search that could not measure it) is thus corrected at the first handover of each parity, and the second
lands within two fine steps.

.. list-table:: Lock from reset, reference cycles
   :header-rows: 1

   * - Step
     - Cycles
   * - Reset release into the divided clock, two controller cycles
     - 16
   * - Coarse search, six decisions
     - 144
   * - Fine search, five decisions
     - 120
   * - Step-ratio measurement, four decisions
     - 96
   * - Lock, two reversals
     - 72
   * - Total, against 640 (binding) and 400 (stretch)
     - 448

The step-ratio measurement keeps the binding lock row but costs the 400-cycle stretch row by about 48
cycles. In the logic bench (tb/run_logic.py, around the measured path tables of tests/cases/path_tables)
lock from reset release took 445 to 496 reference cycles at 2.5 and 4.0 GHz; the worst was 496 with the ff
table (tb/README.md, Results). The lock rows of the specification are judged by the loop model on the
blocks measured at each corner (Loop model, below).

Loop model
----------

The loop model (itadel/model.py) steps the loop one reference edge at a time. The path from the reference
receiver's input to the leaf is

    path(c, f) = coarse(c) + fine(f)

with coarse(c) the path at fine code 0 and fine(f) the fine line's added delay, both measured. Codes
loaded at cycle 4 of a frame reach the edges launched from cycle 5. The detector compares the leaf edge
launched at cycle 6 with the reference edge of cycle 7. With x that difference plus a Gaussian sample
noise, less the detector offset, a search sample is high when x + T lies in (0, T) modulo 8T, and a
tracking sample is high when x, wrapped into [-T/2, T/2), is negative. Each leaf edge carries its own
Gaussian line jitter. Both clock domains of the controller are copied register by register from
rtl/itadel_ctrl.sv: search, calibration at the coarse code above or, after a fine result under 16, below,
majority, handovers with ratios learned from the dither after the first decision and corrected for the
drift of the climb, lock, loss of lock, stuck, the held outputs and the override walk, the Gray counter and
its two flops, lor, the rate windows and the latched rate. tests/test_model_rtl.py runs the controller in
Icarus around the model's reference, line and detector, and the two agree at every ckdiv edge in 17 cases.
The register writes and their handshake, rst_n or enable after the release, and a register written while
the loop is held are not modelled (doc/runs.rst, Loop model after the controller repairs). A table that falls
somewhere is taken as measured, so a faulty line shows in the rows rather than in an error.

With the path tables of the logic bench and no noise, the model gives the logic bench's own lock counts
in all eight cases (four tables, 2.5 and 4.0 GHz) and the same codes at every ckdiv edge. The model bench
(benches/model_bench.py) measures the blocks at the corner and runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Run in the model
   * - lock_cycles_2g5, lock_cycles_4g0
     - Reset release to the first edge that sees lock, worst over the eight divider phases, twelve path
       offsets spread over the coarse step at the lock point and ten seeds
   * - relock_cycles
     - Locked with the rate latched, the reference stops for 5 us at five points of the rate window, four
       phases of clk_hk, three frame positions and both resting levels; worst count from the return to
       lock, at 2.5 and 4.0 GHz
   * - freq_step_relock_cycles
     - Locked at 4.0 GHz, the period steps to 400 ps; count from the step to lock after it has fallen. A
       lock that never falls counts one more than the limit
   * - jitter_peaking_db
     - Largest gain from a sinusoidal reference phase (5 ps) to the leaf phase, from the rate over 4000
       to the rate over 3, at 2.5 GHz

A run that never locks counts one more than its limit of 2,560 cycles, so its row fails.

Code loads
----------

In search the line is idle, so every select loads while upd is high and the fine register loads when upd
falls; at ss with doubled wire loads the selects of every unit settled at most 192 ps after upd for the jumps
11 to 47, 47 to 0, 0 to 32, 6 to 32 and 1 to 2, against 437.7 ps from upd to the launch (recorded before the
keyed enables below were added).

In tracking a handover changes one coarse unit, the lower of the two turn units, and the fine code. Both
parts are keyed to one edge (doc/notes/handover-one-edge.md):

- div8 drives tok half a period before the edge after which the changing unit loads: tok is upd (a fixed
  delay after a rising edge of the reference) when par is low, and upd retimed to the next falling edge
  when par is high. par, from the controller, is the parity of the lower of the last and the present coarse
  code, and 0 in search.
- Each coarse unit latches tok in the half period in which its forward input is high and opens its select
  latch after the next falling edge there, so an even unit loads with the line input low and an odd unit
  with it high. An odd unit in tracking also waits for its forward input to be low before either select
  may change.
- The fine register samples tok in the same way on its own output (out, inverted when par is high) and
  loads in the half period in which the changing unit loads. Its unselected units park at the level that
  mid and out have in that half period.

The first edge to see the new coarse part is therefore the first to see the new fine part, at any rate in
2.5 to 4.0 GHz, with no band of upd phases in which a handover splits. The code-step row's bench measures
the move of each leaf edge beyond the net change and the opening of the changing unit's enable against the
edges at its input (doc/runs.rst, Handovers keyed to one edge).

A tracking frame loads only the unit at the turn and the units whose forward input runs, so a tracking
frame moves the coarse code by one at most, as the controller does (its walks move one coarse code a
frame); a larger move needs a search frame.

Analog blocks
-------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
     - Contents
   * - rx
     - in outa outb vdd vss
     - 12 lvt
     - Inverter of 8 n and 11 p fins, second inverter, two identical branch buffers. Used as rx_ref and
       rx_fb.
   * - div8
     - ck ckin search load gated ckdiv strobe upd par tok vdd vss
     - 273
     - Three self-starting TSPC divide-by-2 stages with keepers, retimed ckdiv, upd (qualified by load),
       strobe and launch, an lvt NAND-NAND gate with a falling-edge enable and a hold flip-flop, and tok
       (upd, or upd retimed to the falling edge when par is high).
   * - coarse
     - in out c0 to c5 tok vdd vss search
     - 3,210
     - 48 units of forward, turn, return and dummy NAND2 of 32 fins, per-unit select latches loaded while
       the unit's forward input is idle after a keyed enable latch has taken tok, separate forward and turn
       selects in odd units, 8-fin select drivers, 6 and 12-fin tok buffers and search buffers. Codes above
       47 act as 47.
   * - fine
     - in out f0 to f4 upd tok par vdd vss
     - 340
     - Two inverters of 18 and 19 fins with 31 unit loads (4+4-fin transmission gate, 14-fin n and 14-fin
       p gate capacitors, parked at the level of their node in the loading half period), binary by
       repetition. The code register loads in the half period that par selects, after an edge of the line's
       own output that follows tok, or when upd falls if no edge passed while it was high (search).
   * - drv
     - in out vdd vss
     - 4
     - Inverters of 6 p and 5 n fins (trimmed for duty) and of 16+16 fins.
   * - tree
     - in leaf vdd vss
     - 10 slvt
     - 4 fF trunk, a 24+24-fin buffer, four 2 fF branches to leaf buffers of 16+16 fins (cell leafbuf),
       8 fF on each leaf.
   * - pd
     - ck d strobe q vdd vss
     - 67
     - Identical input buffers on ck and d, StrongARM latch with NOR set-reset latch, capture flip-flop
       on the falling ck edge enabled by strobe.
   * - rxload
     - ck vdd vss
     - 2 rvt, 4 lvt
     - Copy of the devices that div8 presents on ck and ckin: the 4+4-fin clock inverter and the gate
       NAND's ckin pair of 8 p and 9 n fins, with its enable devices held on as in tracking.

Both receivers are the same cell. rx_ref.outa clocks div8 and feeds its gate, rx_ref.outb clocks the
detector, rx_fb.outb drives the detector's data input, and rx_fb.outa drives rxload, so that both receivers'
branches are loaded alike. The branch buffers isolate the two outputs, and the detector's two inputs
present equal loads (0.664 fF each at tt).

Controller
----------

The controller (rtl/itadel_ctrl.sv) has two clock domains. The divided-clock side holds the search,
tracking, stuck and loss-of-lock logic. The housekeeping side holds the register block, the loss-of-reference
detector and the rate monitor, and runs from an always-on 100 MHz clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Clock
     - Function
   * - clk_div
     - in
     - 1
     -
     - ckdiv from div8, 312.5 to 500 MHz
   * - clk_hk
     - in
     - 1
     -
     - housekeeping clock, 100 MHz, always on
   * - rst_n
     - in
     - 1
     - async
     - loop reset, active low, released into clk_div through two flip-flops
   * - reg_rst_n
     - in
     - 1
     - async
     - register and monitor reset, active low; must be asserted at power-up
   * - pd_q
     - in
     - 1
     - clk_div
     - held detector sample, 1 for a short path
   * - coarse, fine
     - out
     - 6, 5
     - clk_div
     - line codes
   * - search
     - out
     - 1
     - clk_div
     - gate mode, 1 for one gated pulse a frame
   * - load
     - out
     - 1
     - clk_div
     - high in a frame whose codes changed, and while the loop is held in reset; div8 fires upd only then
   * - par
     - out
     - 1
     - clk_div
     - parity of the lower of the last and the present coarse code, 0 in search; may glitch just after a
       clk_div edge, while no load is open
   * - lock
     - out
     - 1
     - mixed
     - lock, high only while lor is low
   * - lol
     - out
     - 1
     - clk_div
     - loss of lock, high from eight decisions in one direction while locked until lock rises again
   * - stuck
     - out
     - 1
     - clk_div
     - parked after three restarts in a row, or reference rate out of range
   * - lor
     - out
     - 1
     - clk_hk
     - loss of reference, forced low while stuck
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 4, 16, 1, 16
     - clk_hk
     - register port, written on the rising clk_hk edge from the third after reg_rst_n rises, read
       combinationally

Protection
~~~~~~~~~~

A search that ends at a combined extreme code (coarse 0 with fine 0, or 47 with 31) goes on to tracking
like any other. Eight tracking decisions in a row at such an extreme, asking past it, restart the search.
Eight decisions in one direction also restart it, and raise lol if the loop was locked. Three automatic
restarts in a row raise stuck and park the loop with its codes held and no loads. Lock rising clears the
restart count, and a register restart or reset clears stuck. Every restart, loss of lock and loss of
reference clears the lock state. A written ratio more than about seven codes away from the line's (the
reset value of 4 is 6.5 to 9 codes under the measured ratios of 10.5 to 12.9) lands the first handover far
enough off for eight decisions in one direction, so it raises lol and restarts the search, which measures
the ratio.

A 10-bit Gray counter on ckdiv is sampled in clk_hk through two flip-flops. A value unchanged for four
clk_hk cycles raises lor. The codes then hold because ckdiv has stopped. When the reference returns,
tracking resumes from the held codes on the first edge and lock is requalified by two reversals while the
return is seen on the housekeeping side. The count over 32 clk_hk cycles is the rate, 100 at 2.5 GHz and
160 at 4.0 GHz. A window is judged when every sample in it changed and neither neighbour is a zero-count
window. A judged count outside 96 to 164 raises stuck, and the next judged count inside clears it and
restarts the search. Three windows in a row with a sample unchanged, or lor rising twice within 64 clk_hk
cycles, also raise stuck, which catches a reference too slow for the counter. The rate for lock is latched
from the first whole window that starts after lock rises and is kept across a loss of reference. In lock a
judged window more than 4% away from it restarts the search.

Freeze holds the codes and the mode, and no decision is made while it is set. A register restart, or a
rate restart from a judged window, waits until freeze is cleared and is taken at the first decision after
it.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CONTROL
     - rw
     - [0] enable (0 holds the loop in reset), [1] restart (write 1 to restart the search and clear stuck,
       reads 0), [2] freeze (codes and mode held, no decisions, restarts wait), [3] override (walk to and
       hold the OVERRIDE codes),
       [4] start_track (leave reset, or override, in tracking)
     - 0x0001
   * - 1
     - STATUS
     - ro, [13] w1c
     - [0] lock, [1] lol, [2] stuck, [3] lor, [4] search, [5] calibrated, [6] rate out of range, [7] parked
       after three restarts, [9:8] restart count, [10] write not yet taken by the clk_div side, [11] RATIO
       write refused, [12] ready (a write on the next clk_hk edge is taken), [13] write refused before
       ready (held until 1 is written to it)
     - [13:12] 0
   * - 2
     - CODES
     - ro
     - [13:8] coarse, [4:0] fine
     -
   * - 3
     - OVERRIDE
     - rw
     - [13:8] coarse (above 47 acts as 47), [4:0] fine
     - 0x2010
   * - 4
     - RATIO
     - rw
     - [4:0] step ratio for handovers above an even coarse code, [12:8] for an odd one (ro), [15]
       calibrated by the last search (ro); a write of 3 to 24 in [4:0] sets both, others are refused
     - 0x0404
   * - 5
     - LOCK_COUNT
     - ro
     - lock rises since register reset, saturating
     - 0
   * - 6
     - LOL_COUNT
     - ro
     - loss-of-lock events since register reset, saturating
     - 0
   * - 7
     - RATE
     - ro
     - [9:0] count of the last window
     - 0
   * - 8
     - RATE_LOCKED
     - ro
     - [9:0] rate latched for lock, [15] valid
     - 0

The register side leaves the register reset through two clk_hk flip-flops. A write is taken from the third
clk_hk rising edge after reg_rst_n rises, and STATUS[12] reads 1 from just after the second, so a write made
once STATUS[12] has read 1 is taken. A write on the first or second edge is refused, leaves the register at
its reset value and sets STATUS[13]. That bit stays set through later writes until 1 is written to it once
the port is ready. Writes while reg_rst_n is low are ignored and set nothing. No write may be made on a
clk_hk edge that comes less than the flip-flop recovery time after reg_rst_n rises, because STATUS[13] is
released by reg_rst_n itself and such a write can leave it undecided (doc/notes/register-ready.md). A rise
of reg_rst_n inside that window of an edge can also move the ready edge one cycle later, and STATUS[12] and
STATUS[13] follow it.

Writes to CONTROL, OVERRIDE and RATIO reach the clk_div side through a toggle handshake that holds the data
in transfer registers until acknowledged, and STATUS[10] is high until then. A write while ckdiv is
stopped is taken when it returns. Status and codes come back through a snapshot handshake, so they lag the
outputs by a few clk_hk cycles. With override set, the codes walk to the OVERRIDE codes with search low. A
walk frame moves coarse by one, or fine by up to four, or both only in opposite directions, so no leaf edge
takes a coarse and a fine step the same way. From search the codes jump to the OVERRIDE codes with search
still high, since the line then holds no pulse at the load, and search falls in a frame of its own.

The code, search and load outputs change only just after a ckdiv edge, in reset too. While the loop is
held (rst_n low, or enable low) its target is the preset from OVERRIDE and CONTROL: the OVERRIDE codes with
search low when start_track or override is set, else coarse 32 and fine 16 with search high. A search
preset is taken at the next ckdiv edge, as a restart is, and the leaf then gets the one gated pulse a frame
of search. A tracking preset is reached by the walk above, and the leaf gets every pulse at the codes of
the walk. Load is high in every frame while the loop is held. After release a start in tracking walks on
until it reaches its preset, then tracks. Only until the second ckdiv edge after the register reset do the
outputs show the preset at once, since no edge is in the line yet (the supply ramp at power-up can give ckdiv
one edge before the registers are written): this is how the loop bench starts from preset codes. The first
frame after that runs in search whatever the preset, so that every coarse select loads the preset codes (a
tracking frame loads only the unit at the turn, whose load is keyed to its own edge), and a change of the
preset in that frame is taken at once; tracking starts when search has fallen. It writes OVERRIDE, RATIO and CONTROL (enable and start_track) with rst_n low before the
divider's first edge, and releases rst_n 1 ns after power-up, with no parameter in the RTL. The register
reset itself moves the outputs at once, and is meant for power-up.

.. list-table:: Clock-domain crossings
   :header-rows: 1

   * - Signal
     - From, to
     - Synchroniser
   * - rst_n and CONTROL.enable
     - async, clk_div
     - asserted asynchronously, released through two flip-flops after the register side
   * - reg_rst_n
     - async, clk_div and clk_hk
     - two flip-flops in each domain
   * - reg_rst_n to STATUS[13]
     - async, clk_hk
     - none, released directly, with its input low unless a write is made on that edge
   * - CONTROL, OVERRIDE, RATIO writes
     - clk_hk, clk_div
     - toggle request and acknowledge, data held in transfer registers
   * - preset codes, search and ratio while the loop is held
     - clk_hk, clk_div
     - sampled on every ckdiv edge while held, without a synchroniser; a write can give one edge a wrong
       target, which the walk turns into one bounded step, and a ratio write should be made while held
       before ckdiv runs, or through the handshake
   * - Gray count of ckdiv
     - clk_div, clk_hk
     - two flip-flops, one bit changes at a time
   * - lor, rate out of range
     - clk_hk, clk_div
     - two flip-flops
   * - rate restart
     - clk_hk, clk_div
     - toggle through two flip-flops, edge detected
   * - lock level, search level
     - clk_div, clk_hk
     - two flip-flops
   * - codes, ratio, counts, status
     - clk_div, clk_hk
     - snapshot request and acknowledge

Each crossing above is the only kind of path between the two clocks that the flow's constraints exempt
(flow/constraint.sdc): the synchronisers' first flip-flops and the handshakes' data take a false path, and
the Gray count takes a maximum delay of one clk_div period so that its bits stay within one count of each
other. No clock group is declared, so every other path between clk_hk and clk_div is timed at the nearest
pair of edges, 2 ns. STATUS takes lor from clk_hk terms alone (doc/notes/status-lor-crossing.md). The lor,
lock, lol and stuck outputs are levels for the receiver to synchronise. They are held to an output delay of
30% of the clk_div period against their own clock, so the terms that reach them from the other clock are
timed too.

Implementation
~~~~~~~~~~~~~~

The controller is built by the stock OpenROAD flow for asap7 from rtl/itadel_ctrl.sv, read by Yosys with
read_slang, through one script (flow/run.sh) with its configuration (flow/config.mk) and constraints
(flow/constraint.sdc). It maps to the kit's RVT cells at the slow library and is repaired at both the slow
and the fast library, with a hold margin of 25 ps and a setup margin of 10 ps. The floorplan is square at
40% utilisation with a placement density of 0.6. The constraints are in ps and fF: clk_div at 500 MHz,
clk_hk at 100 MHz, 20 ps of uncertainty, a derate of 5% early and late, inputs and outputs at 30% of their
clock's period (the flags as above) and 2 fF on every output. The flow bench (benches/flow.py, ``make
flow``) then times the routed block with its extracted parasitics at the slow and fast libraries in one
OpenSTA session with the same derate, and reports its power at the typical library under the switching of
a gate-level run of the logic bench, locked at 4.0 GHz and tracking a slow drift for 1,000 clk_div frames
(2 us), with clk_div at 500 MHz and clk_hk at 100 MHz.

The libraries are the kit's own corners, as their headers give them: slow at 0.63 V and 100 C, fast at
0.77 V and 0 C, and typical at 0.70 V and 25 C. They bracket the specification's supply of 0.665 to 0.735 V but not its temperature range
of -40 to 125 C, for which the kit has no library. The flow's ``make lvs`` fails as installed, so it is not
run, and the routed block is checked by the detailed router's own DRC and the flow's checks alone.

Figures
-------

The sign-off table of the last CI run is in the README. doc/runs.rst holds the recorded runs with their
commands, and doc/design_review.rst the review findings and their runs.

Loop bench
~~~~~~~~~~

The loop bench (benches/loop.py) runs in two parts at every corner. It first measures the blocks as the
model bench does. A settling run then puts a stand-in for every block, with the coarse and fine lines
following the measured table through a tap for each code, around the product controller in d_cosim with
clk_hk at 100 MHz. It starts two coarse codes from lock, where the model settles in tracking across two
handovers, and runs until lock has held for three decisions; its mean leaf error is lock_error_ps. The
whole transistor deck then starts from the settled coarse code with the fine code five steps away, and
must show frames of eight cycles, two corrections of the right sign three frames apart and at least 56
reference cycles. It ends half a cycle after the second correction's frame, within which its last two
feedback edges come. That
frame is found before the run: div8 has no reset, so a short run of the reference receiver, div8 and the
controller alone gives the divider's phase after the release, and the model gives the latency from it; the
whole deck must then show its first frame within a quarter period of that run's. step_error_pct is the larger of the model's error on the latency from the first frame to
the first correction and on the path change of each correction, both against the transistors.

.. list-table:: Loop bench, 4.0 GHz, CI run of commit f8d253e, trimmed driver
   :header-rows: 1

   * - Corner
     - Settle: start, settled codes
     - lock_error_ps
     - Step: latency (frames), transistors and model
     - Path change per correction (ps), transistors and model
     - step_error_pct
   * - tt
     - (8,25), (10,18)
     - -0.48
     - 5 and 5
     - 1.76, 1.56 and 1.74, 1.56
     - 1.4
   * - ss
     - (3,27), (5,20)
     - 0.15
     - 5 and 5
     - 2.70, 2.22 and 2.41, 1.96
     - 13.4
   * - ff
     - (18,4), (16,13)
     - -0.38
     - 5 and 5
     - -1.29, -1.26 and -1.29, -1.24
     - 1.4

The runs are build/signoff/itadel/spec/loop/CORNER of that CI run; doc/runs.rst has the earlier runs of
the bench with their run folders.

.. image:: plots/lock_full_tt.png

The plot shows the whole loop on transistors at tt and 4.0 GHz, drawn by ``make loopfull CORNER=tt``
(build/runs/loopsettle_tt): the leaf less the reference at the receiver inputs for every feedback edge,
and the codes, with the lock flag's rise dashed. The controller was preset through its registers at coarse
8 and fine 29, two coarse codes from lock. Two handovers took it to coarse 10, lock rose at 57.4 ns and held
for 5.4 decisions, with a lock error of 0.76 ps and 2.7 ps peak to peak. doc/plots/lock_full_ss.png and
lock_full_ff.png show the same at ss and ff, and search_tt_4.0.png a search from reset on transistors.

Line bench
~~~~~~~~~~

The line bench (benches/line.py) runs the path deck of the block measurements: the reference through a copy
of the leaf buffer, 200 ohm and 2 fF into the reference receiver, the div8 cell in tracking, the coarse and
fine lines, the driver and the tree, with the feedback receiver and the detector on the leaf as in the
core. Eight codes run with the coarse code rising, each as one pulse, and the fine code loads while the
fine line is idle. One warm-up pulse runs first, because the gate can come up closed (design review C16).

Static phase error
~~~~~~~~~~~~~~~~~~

The offset, jitter and power tables of this section were measured on the driver before its trim (Duty
cycle, below), and the loop, code-step and duty tables on the trimmed driver. Each table names its driver,
and the README's table has the sign-off benches on the driver as it is now.

The offset bench (benches/static_error.py) measures the decision offset of the receiver pair and the
detector over 20 fixed seeds of threshold mismatch. Each seeded copy of rx_ref, rx_fb and the detector
sits on the core's own loads: the reference enters through a copy of the leaf buffer, 200 ohm and 2 fF,
rx_ref clocks the real div8 and feeds its gate, and rx_fb is driven through the driver, the tree and the
leaf's 200 ohm. A nominal copy on a 1 ps vernier finds the centre, and each seed then runs on a 0.5 ps
vernier of its own around it. The bench adds half the largest fine step, which it measures on the fine
line at the same corner, on both sides, because the loop dithers between two adjacent fine codes.

.. list-table:: Offset bench, 20 seeds, ``signoff sim signoff/itadel.toml offset`` at commit 4cd90bf, untrimmed driver
   :header-rows: 1

   * - Corner
     - Mean (ps)
     - Sigma (ps)
     - Half fine step (ps)
     - static_error_lo_ps
     - static_error_hi_ps
     - Limit (ps)
   * - tt
     - -0.35
     - 0.44
     - 0.86
     - -2.53
     - 1.84
     - -8 to 8
   * - ss
     - -0.37
     - 0.74
     - 1.20
     - -3.80
     - 3.06
     - -8 to 8
   * - ff
     - -0.36
     - 0.35
     - 0.66
     - -2.09
     - 1.37
     - -8 to 8

Half the largest fine step at ss (1.20 ps) is over the 1 ps that the plan gave it, and the total keeps
3.7 ps of margin. The offset bench loads the feedback receiver's path branch with rxload, as the core
does. Left unloaded, that branch moved the detector's data edge by less than 0.002 ps, and the bench gave
the same figures with and without the dummy (doc/runs.rst, Feedback receiver loaded as the reference
one).

Random jitter
~~~~~~~~~~~~~

The jitter bench (benches/jitter.py) gives an estimate, not a measurement, because ngspice has no periodic
noise analysis and its devices are silent in transient. The path deck runs the real receiver, gate,
coarse line at the 2.5 GHz lock code of the corner, fine line at code 16, driver and tree, and records
every stage's edge. Each stage is then copied with its input and output held at seven bias points across
the edge, and .noise of the output current from 10 kHz to 10 GHz is fitted to white and 1/f parts. The
delay sensitivity of a stage is the inverse of its charging current at the crossing. Thermal noise counts
in full, since every edge samples the delay once; flicker counts from 100 kHz, far below the loop's rate of
one decision in 24 cycles, so its share is an upper bound. The kit's model cards carry no noise
parameters, so BSIM-CMG's defaults are used. A charge-kick run at ss (``make jitter-kicks CORNER=ss``,
build/runs/jitter_kicks_ss) read 0.67 to 0.77 of the bench's thermal figure on the receiver and gate, so
the estimate errs high.

.. list-table:: Jitter bench at 2.5 GHz, ``signoff sim signoff/itadel.toml jitter`` at commit b8d142a, untrimmed driver
   :header-rows: 1

   * - Corner
     - Lock code
     - rj_ps
     - Thermal (ps)
     - Flicker (ps)
     - Coarse line (ps)
     - Limit (ps)
   * - tt
     - 21
     - 0.288
     - 0.287
     - 0.009
     - 0.245
     - 2.0
   * - ss
     - 13
     - 0.425
     - 0.425
     - 0.012
     - 0.335
     - 2.0
   * - ff
     - 29
     - 0.199
     - 0.199
     - 0.006
     - 0.176
     - 2.0

.. image:: plots/phase_noise_by_source.png

The plot shows the line's phase noise by block at ss (``make jitter-plot`` from build/runs/jitter_ss).
The coarse line dominates, and thermal noise is over 96% of the total at every corner.

Power
~~~~~

The power bench (benches/power.py) runs the analog core on transistors at 4.0 GHz, held at the lock codes
that it finds from its own block decks, in tracking, with one fine-code load every third frame as a locked
loop makes. Each block's supply passes a sense source of its own. The figure is (2 E_hold + E_load) over
three frames. The reference's leaf-buffer copy and the bench's code drivers are not counted.

.. list-table:: Power bench at 4.0 GHz, ``signoff sim signoff/itadel.toml power``, commits d4833fa and d7f7188 (ss), untrimmed driver
   :header-rows: 1

   * - Block
     - tt (mW)
     - ss (mW)
     - ff (mW)
   * - rx pair
     - 0.030
     - 0.026
     - 0.037
   * - div8 with gate
     - 0.031
     - 0.027
     - 0.037
   * - coarse
     - 0.251
     - 0.129
     - 0.437
   * - fine
     - 0.049
     - 0.050
     - 0.082
   * - drv
     - 0.020
     - 0.018
     - 0.022
   * - tree
     - 0.116
     - 0.117
     - 0.118
   * - pd
     - 0.022
     - 0.019
     - 0.026
   * - analog_mw (limit 2.0 at tt)
     - 0.518
     - 0.386
     - 0.760

The lock codes were (11,9) at tt, (6,12) at ss and (16,14) at ff. The coarse line is about half of the
total, and its share grows with the lock code. The table predates rxload, which the bench now senses on a
supply of its own (rxload_mw). At tt the dummy added 0.0047 mW to analog_mw, 0.0017 mW in rxload and the
rest in rx_fb, which drives it (doc/runs.rst, Feedback receiver loaded as the reference one).

The controller's power comes from the flow bench (Implementation, above): 0.431 mW at the typical library
with clk_div at 500 MHz and clk_hk at 100 MHz, under the activity of the logic bench locked at 4.0 GHz
(``make flow``, commit 645707f). Clock tree and flip-flops take 83% of it.

.. list-table:: Power at 4.0 GHz and the typical corner
   :header-rows: 1

   * - Part
     - mW
     - Run
   * - analog blocks on transistors (power_analog)
     - 0.515
     - power bench, CI run of commit f8d253e
   * - controller, flow power report (power_logic)
     - 0.431
     - flow bench, commit 645707f
   * - total (power_total_mw, limit 2.0)
     - 0.946
     -


Code steps
~~~~~~~~~~

The code-step row's bench (benches/codestep_signoff.py, ``make codesteprow CORNER=C``) runs the line,
driver and tree on transistors at 4.0 GHz with the real div8 loading the codes through upd. A search run
passes the jumps of coarse 11 to 47, 47 to 0, 0 to 32 and 6 to 32 and gives the bench its own paths, from
which it takes the lock codes at 250 and 400 ps and the step ratio. A tracking run then makes the up and the
down handover at both lock codes by the controller's rule (fine 23 up, fine 8 down). min_pulse_pct is the
narrowest high or low leaf pulse over both runs, in percent of the period. The bench also prints how far a
single leaf edge moved beyond the net change at each handover, which is the open fault of one-edge
handovers (signoff/pending, handover-one-edge). The override walk is a code change under this row too, and
it is judged only by the recorded bench (``make codestep``, doc/runs.rst, Override walk: two more orders of
the steps): walking down from (14,20) to (4,4) at ss it missed the row, with a narrowest leaf pulse of 36.74%
at best over three orders of the steps, on the line before the keyed loads, and it has not been run on the
keyed loads (walk-step-down in signoff/pending). So the row is not met.

.. list-table:: Code-step row's bench at 4.0 GHz, trimmed driver, commit 5ab1d18 at ss and 18cb4ba at tt and ff (doc/runs.rst, Code-step row on the trimmed driver)
   :header-rows: 1

   * - Corner
     - Lock codes 4.0 and 2.5 GHz, ratio
     - Search jumps (%)
     - Handovers, narrowest (%)
     - Largest edge move beyond the net change (fine steps)
     - min_pulse_pct (at least 40)
   * - tt
     - 10 and 21, 9
     - 115.6 to 117.0
     - 48.75
     - 1.39
     - 48.75
   * - ss
     - 5 and 13, 9
     - 121.5 to 123.1
     - 40.72
     - 8.77
     - 40.72
   * - ff
     - 16 and 29, 9
     - 111.5 to 112.8
     - 45.91
     - 8.80
     - 45.91

Every search jump gave exactly one leaf pulse of more than a period. At ss the handovers at coarse 5 and 13
and at ff the down-handover from coarse 17 move one edge by 8 to 9 fine steps (R15, open), and those give
the narrowest pulses of the table; at ss those handovers keep 0.72 points of margin. The search jumps and
handovers of this table meet the row at every corner in these recorded runs, but the bench takes 15 to 20
CPU minutes a corner on a lightly loaded machine and more in CI, where every bench runs at once, and ff
cannot take a step larger than 1.5 ps (doc/notes/codestep-cost.md). So it is held out of the sign-off, and code_step_pulse
stands in signoff/pending with the figures of its later runs on the keyed loads (doc/runs.rst, Handovers
keyed to one edge): 43.11% at tt and 40.42% at ss, and no figure at ff, where the tracking run stopped.

Duty cycle
~~~~~~~~~~

The duty bench (benches/duty.py) runs the whole chain from the reference receiver to the leaf at code
(47,31) and 4.0 GHz in tracking, flattened so that every device carries its own threshold draw, with the
feedback receiver and the detector as loads. The reference's pulse width is set in each bench run so that
the reference is 50% at the receiver input, and each run must hold it within 0.1 point. Each of ten fixed
seeds starts from an operating point with the selects, the fine register and the divider's mode flip-flops
held at the code, and the duty is the high time of the second leaf pulse over the period. The second to
sixth leaf pulses of one seed read within 0.004 points of each other at tt and ss, so each run stops after the
second pulse falls (doc/runs.rst, Duty bench with one measured pulse).

The chain stretches the high time by about 2.5 points at ss, mostly in the coarse and fine lines, so the
driver's first inverter is sized 7 p and 5 n fins to take it out (doc/notes/duty-trim.md). The trim made the
driver about 1.5 ps slower at ss, which moved the lock at 4.0 GHz there from coarse 6 to coarse 5, where the
handover splits over two edges (R15). It cut the code-step row's margin at ss from 2.58 points on the
untrimmed driver to 0.72 (Code steps, above), so a later change to the driver must be judged on both rows.

The spread comes mostly from the coarse line: with mismatch on one block at a time at ss, the coarse line
alone gave a sigma of 1.09 points against 1.14 for the whole chain, the driver 0.58, the fine line 0.47,
the reference receiver 0.29, the tree 0.16 and the div8 gate 0.15 (doc/runs.rst, Duty bench by block).

.. list-table:: Duty bench at 4.0 GHz, code (47,31), 10 seeds, ``signoff sim signoff/itadel.toml duty`` at commit 2abbd63, trimmed driver (doc/runs.rst, Duty bench with one measured pulse)
   :header-rows: 1

   * - Corner
     - Mean (%)
     - Sigma (points)
     - duty_lo_pct
     - duty_hi_pct
     - Limit (%)
   * - tt
     - 50.28
     - 0.78
     - 47.94
     - 52.62
     - 45 to 55
   * - ss
     - 49.99
     - 1.14
     - 46.58
     - 53.40
     - 45 to 55
   * - ff
     - 50.34
     - 0.56
     - 48.66
     - 52.02
     - 45 to 55
   * - ss, doubled wire loads
     - 50.25
     - 1.30
     - 46.36
     - 54.14
     - 45 to 55

The bench is in the sign-off; the CI run's own figures are in the README's table. It took 607, 527 and 677
CPU s at tt, ss and ff in these runs, with four to six other simulations on the eight cores (CI cost, below).

A recorded run over 40 seeds at ss (``make duty40 CORNER=ss`` at commit 43d92e6, trimmed driver, doc/runs.rst,
Duty bench over 40 seeds) gave a sigma of 1.69 points against the 1.14 of the ten seeds above, and a mean
plus three sigma of 55.28%, which misses duty_high. With doubled wire loads the 40 seeds gave 56.44% and
44.54%, which miss both rows. Seeds 1 to 10 have the narrowest spread of the four sets of ten, so the duty
margins given in this datasheet, all from those ten seeds, do not hold.

Crossings
~~~~~~~~~

The corners hold the specification's ranges at their ends. The crossings between them were run once each,
outside CI, by ``make crossing BENCH=NAME CASE=CASE`` or the equivalent ``signoff sim ... --at``: slow and
cold (ss, 0.665 V, -40 C), fast and hot at low supply (ff, 0.665 V, 125 C), and passives against
transistors (ff with resistors and capacitors at 1.15, ss with them at 0.85). The model bench measures
every block (path over codes, fine line, receivers and gate, detector offset and noise) and runs the loop
model on them, so it is each block's shortest bench.

.. list-table:: Crossings, on the untrimmed driver for the model rows (commits d4833fa, fed0588 and 970d67f), jitter (b8d142a) and offset at ss, 0.665 V, -40 C (4cd90bf), and on the trimmed driver for the other offset crossings (18cb4ba) and the duty, line and loop rows (2abbd63), each run named in doc/runs.rst
   :header-rows: 1

   * - Bench and figure
     - ss, 0.665 V, -40 C
     - ff, 0.665 V, 125 C
     - ff, passives 1.15
     - ss, passives 0.85
   * - model, lock cycles at 2.5 and 4.0 GHz (at most 640)
     - 494, 473
     - 497, 495
     - 493, 494
     - 497, 496
   * - model, relock cycles (at most 256)
     - 123
     - 144
     - 123
     - 123
   * - jitter, rj_ps (at most 2.0)
     - 0.300
     - 0.343
     - 0.200
     - 0.425
   * - offset, static error low and high, ps (within 8)
     - -3.08, 2.85
     - -2.91, 1.92
     - -2.10, 1.65
     - -4.00, 2.78
   * - duty, mean less and plus three sigma, % (45 to 55)
     - 46.80, 53.27
     - 47.90, 52.70
     - 48.56, 51.95
     - 47.04, 53.74
   * - line, path_min and path_max, ps (at most 200 and 1800)
     - 96.6, 936.9
     - 75.9, 805.2
     - 62.8, 622.3
     - 103.9, 1,057
   * - line, span, ps (at least 440), and fine_cover (at least 1)
     - 840.3, 3.17
     - 729.3, 3.27
     - 559.6, 3.39
     - 953.5, 3.25
   * - loop, lock_error_ps (within 10) and step_error_pct (at most 20)
     - 0.30, 0.69
     - 0.38, 0.47
     - 0.27, 2.29
     - -0.73, 1.75
   * - codestep
     - not run
     - not run
     - not run
     - not run

The model bench needed two mends of its block measurements to read the crossings (design review C14 and
C15). No row missed at a crossing that was run. The code-step bench was not run at a crossing, since signoff
sets a crossing's supply and temperature only for the benches of its configuration and that bench is held
out of it (Code steps, above); this is listed in signoff/pending (crossings-not-run).

Doubled wire loads
~~~~~~~~~~~~~~~~~~

Nothing analog is drawn on ASAP7, so the estimated wire load of every net (0.15 fF times cspread) stands for
layout. Each bench was run again with it doubled (``--at wirescale=2``, ``make wire2 BENCH=NAME
CORNER=C``) at the corner where its rows have the least margin, and the table gives each row's figure and
margin at both wire loads. doc/runs.rst names each run.

.. list-table:: Margins at wirescale 1 and 2, on the untrimmed driver for the line rows at ss (line_ss_final of commit b85be26, and 970d67f), lock and relock (f28c68e, fed0588), static error (4cd90bf), jitter (b8d142a) and power (d4833fa), and on the trimmed driver for duty (2abbd63), code step (5ab1d18, 18cb4ba), lock_corners, model_agreement and the ff span (e9dfde8, and 2abbd63 and 18cb4ba at wirescale 2)
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Wirescale 1
     - Margin
     - Wirescale 2
     - Margin
   * - path_min (ps)
     - at most 200
     - ss
     - 111.1
     - 88.9
     - 118.1
     - 81.9
   * - path_max (ps)
     - at most 1800
     - ss
     - 1076
     - 724
     - 1130
     - 670
   * - line_span (ps)
     - at least 440
     - ss
     - 964.5
     - 524.5
     - 1012
     - 572
   * - fine_cover
     - at least 1
     - ss
     - 3.35
     - 2.35
     - 3.56
     - 2.56
   * - lock_2g5, lock_4g0 (cycles)
     - at most 640
     - ss
     - 494, 494
     - 146
     - 497, 494
     - 143
   * - relock (cycles)
     - at most 256
     - ss
     - 123
     - 133
     - 123
     - 133
   * - static_error_high (ps)
     - at most 8
     - ss
     - 3.06
     - 4.94
     - 4.25
     - 3.75
   * - static_error_low (ps)
     - at least -8
     - ss
     - -3.80
     - 4.20
     - -3.62
     - 4.38
   * - duty_high (%)
     - at most 55
     - ss
     - 53.40
     - 1.60
     - 54.14
     - 0.86
   * - duty_low (%)
     - at least 45
     - ss
     - 46.58
     - 1.58
     - 46.36
     - 1.36
   * - line_jitter (ps)
     - at most 2.0
     - ss
     - 0.425
     - 1.575
     - 0.427
     - 1.573
   * - power_analog (mW)
     - at most 2.0
     - tt
     - 0.518
     - 1.482
     - 0.551
     - 1.449
   * - code_step_pulse (%)
     - at least 40
     - ss
     - 40.72
     - 0.72
     - 40.40
     - 0.40
   * - lock_corners (ps)
     - within 10
     - ss
     - 0.293
     - 9.71
     - 0.681
     - 9.32
   * - model_agreement (%)
     - at most 20
     - ss
     - 13.39
     - 6.61
     - 10.69
     - 9.31
   * - line_span (ps), the span's worst corner
     - at least 440
     - ff
     - 553.7
     - 113.7
     - 570.4
     - 130.4

The line rows at ss at wirescale 1 and 2 are from the frame bench before its shortening (line_ss_final
and wire2_line_ss), so that both columns come from one bench. At wirescale 1 the ff span and the loop rows
are from the CI run of commit e9dfde8, and the duty and code-step rows from their recorded runs. At wirescale
2 the duty, code-step, loop and ff span figures are from the runs of doc/runs.rst (Duty bench with one
measured pulse, and Doubled wire loads after the second warm-up pulse), and the others from the earlier
runs of its section Doubled wire loads at ss. Every row is met with doubled wire loads over the sign-off's
seeds; the code-step row keeps the least margin, 0.40 point, at a handover that splits over two edges (R15).
Over 40 seeds the duty rows miss at ss with doubled wire loads, 56.44% and 44.54% (Duty cycle, above, and
signoff/pending, duty-sigma).

CI cost
-------

One-core CPU time of each sign-off bench, in CPU minutes, as each bench printed it (cpu_s) in the CI run of
commit 4d5ba58, where signoff ran up to eight benches at once on the eight cores. The model and loop benches
share the block measurements at each corner, and in that run the model bench simulated them and the loop
bench read them from the cache; with its own blocks the loop bench took 25.9 CPU minutes at ff in a run
alone (doc/runs.rst, CI failures of commit 36eef7a mended), over its line. The whole run counted 248.9 CPU
minutes, 193.5 for the rows and 55.4 for the faults, over the sign-off's budget of 210 (ci-cost in
signoff/pending). The code-step row is from its recorded runs with both parities (commit 08078c5, four runs
side by side with other simulations on the machine), and is not part of the sign-off. The line is each
bench's own at its costliest corner.

.. list-table:: CI cost, CI run of commit 4d5ba58, with the code-step row from its runs at commit 08078c5
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss (min)
     - ff (min)
     - Line (min)
     - In sign-off
   * - line
     - 4.3
     - 5.0
     - 5.9
     - 20
     - yes
   * - model (blocks included)
     - 4.3
     - 4.7
     - 5.5
     - 20
     - yes
   * - loop (blocks from the model bench's cache)
     - 18.3
     - 16.7
     - 22.2
     - 25
     - yes
   * - offset
     - 7.7
     - 7.5
     - 8.2
     - 20
     - yes
   * - duty
     - 17.4
     - 15.1
     - 18.2
     - 20
     - yes
   * - jitter
     - 1.6
     - 1.5
     - 2.0
     - 20
     - yes
   * - power (row at tt only)
     - 10.7
     -
     -
     - 20
     - yes, tt
   * - flow (no corner, one thread)
     - 16.7
     -
     -
     - 20
     - yes
   * - model, fine_small_loads fault
     - 4.5
     - 4.9
     - 6.0
     - 20
     - yes
   * - offset, detector_slow_data fault
     - 8.8
     - 10.8
     - 8.0
     - 20
     - yes
   * - flow, flow_route_iterations fault
     - 12.4
     -
     -
     - 20
     - yes
   * - logic, and its fault
     - under 1
     -
     -
     -
     - yes
   * - codestep row, both parities (recorded runs)
     - 32.9
     - 31.6
     - 41.7
     - 20
     - no

The sign-off came to about 200 CPU minutes (loop 54, duty 33, offset 19 and its fault 23, flow 14 and its
fault 11, line 12, model 11 and its fault 11, power 8, jitter 4, logic 1) and took 46 minutes on eight
cores, against 210 CPU minutes. Every bench is under its line, the loop bench at ff with 21.3 against 25.
The flow runs on one thread, since a second thread beside eight benches raised the others' counts; the
first CI run with the flow on two threads and a costlier layout fault came to 211 (doc/runs.rst, CI runs
with the flow). With both parities the code-step row's bench takes 30 to 42 minutes a corner, over its
line, so it stays out of the sign-off (doc/notes/codestep-cost.md) and its row stands in signoff/pending
with the recorded figures.

Not built yet
-------------

The ripple bench (a stretch row) is not built, and no analog block is drawn. The layout fault is in the
controller's flow (tests/faults/flow_route_iterations.patch, caught by flow_violations). Every open item is listed
in signoff/pending with its reason.
