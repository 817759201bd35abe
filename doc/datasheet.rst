Itadel datasheet
================

Itadel is a zero-delay clock-deskew delay-locked loop for an SoC clock tree on the ASAP7 predictive
FinFET kit at 0.7 V, from 2.5 to 4.0 GHz. It delays the reference so that a tree leaf rises exactly one
reference period after it. A binary search with a one-in-eight gated pulse sets a 48-unit NAND-lattice
coarse line and a 31-load fine line, and bang-bang tracking with a majority of three holds them. This is a
pre-layout design: every figure is from the schematic with estimated wire loads, and nothing is drawn.

Operation
---------

The controller runs on the divided clock (reference over 8). Each frame of eight reference cycles loads
any new code at cycle 4 (upd), launches the gated pulse at cycle 5 in search, samples the leaf at cycle 6
(strobe) and reads the held sample at the next frame start. A decision is the majority of three frames,
so it takes 24 reference cycles. The coarse code is searched first with the fine code at 16, then the fine
code. Tracking then moves the fine code one step a decision, and hands over to the coarse code with a
fine change of the step ratio (12) at either end of the fine range. Lock is raised after two reversals of
the tracking decision.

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
     - ck ckin search gated ckdiv strobe upd vdd vss
     - 223
     - Three self-starting TSPC divide-by-2 stages with keepers, retimed ckdiv, upd and strobe, and an lvt
       NAND-NAND gate with a falling-edge enable and a hold flip-flop.
   * - coarse
     - in out c0 to c5 upd vdd vss
     - 2,630
     - 48 units of forward, turn, return and dummy NAND2 of 16 fins, per-unit select latches loaded while
       the unit's forward input is idle, separate forward and turn selects in odd units. Codes above 47 act
       as 47.
   * - fine
     - in out f0 to f4 upd vdd vss
     - 311
     - Two inverters of 18 and 19 fins with 31 unit loads (4+4-fin transmission gate, 14-fin n and 14-fin
       p gate capacitors), binary by repetition. The code register loads on the fall of the line's own
       output in the period after upd, or when upd falls if no edge passed while it was high (search).
   * - drv
     - in out vdd vss
     - 4
     - Inverters of 6+6 and 16+16 fins.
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

Both receivers are the same cell. rx_ref.outa clocks div8 and feeds its gate, rx_ref.outb clocks the
detector, rx_fb.outb drives the detector's data input, and rx_fb.outa has only its wire; the branch buffers
isolate the two outputs, and the detector's two inputs present equal loads (0.664 fF each at tt).

Controller
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Function
   * - clk_div
     - in
     - 1
     - ckdiv from div8
   * - clk_hk
     - in
     - 1
     - housekeeping clock, 100 MHz (reset synchroniser only, so far)
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released into clk_div through two flip-flops
   * - pd_q
     - in
     - 1
     - held detector sample, 1 for a short path
   * - coarse, fine
     - out
     - 6, 5
     - line codes
   * - search
     - out
     - 1
     - gate mode
   * - lock
     - out
     - 1
     - lock flag
   * - lol, stuck, lor
     - out
     - 1 each
     - driven low: not built yet
   * - reg_addr, reg_wdata, reg_we, reg_rdata
     - in, in, in, out
     - 4, 16, 1, 16
     - register port, not built yet; reg_rdata reads zero

Figures
-------

The sign-off table of the last CI run is in the README. doc/runs.rst holds the recorded runs with their
commands, and doc/design_review.rst the review findings and their runs.

.. image:: plots/lock_tt.png

The plot shows the closed loop on transistors at tt and 4.0 GHz (build/runs/loop_tt, drawn by
``python3 benches/loop.py --corner tt --plot doc/plots/lock_tt.png``): the leaf less the reference at the
receiver inputs for every feedback edge, and the codes, with the lock flag's rise dashed.

Not built yet
-------------

Stuck detection, loss of lock, loss of reference with the code freeze, rate detection and the register
block are not built, and their outputs are driven to inactive levels. The loop model, the offset bench over
20 seeds, the duty, jitter, ripple and power benches and the controller's flow are not built. The closed
loop on transistors runs at tt only. Every such item is listed in signoff/pending with its reason.
