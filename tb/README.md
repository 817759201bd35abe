# Controller benches

The controller `itadel_ctrl` (rtl/itadel_ctrl.sv) is verified by a self-checking bench that closes the loop around a path model built from code-to-delay tables, by a reset test, and by a short ngspice deck that runs it inside d_cosim. The benches need Icarus Verilog 13 and, for the deck, ngspice 45 with its Icarus bridge (ivlng).

## Logic bench

`python3 tb/run_logic.py` reads the path tables, writes them as real arrays into path_tables.svh in the run folder, compiles tb/ctrl_tb.sv and tb/ctrl_reset_tb.sv with `iverilog -g2012`, runs both, and prints four figures. Images and full logs are written to build/runs/rtl/logic (or the folder given with `--run`, or $SIGNOFF_DIR under sign-off). `--scenario GROUP` runs one group of ctrl_tb (clock, lock, rate, restarts, steps, outage, frequency, corrupt, drift, sweep, near_zero, calibration, registers, reset, preset, ready, mode, freeze, low_search, ratio_written, walk) and may be repeated. The group activity runs only when named, with `+vcd=FILE` and `+frames=N`: it locks at 4.0 GHz on the tt table and dumps the controller while it tracks a slow drift, and the flow bench (benches/flow.py) runs it on the routed netlist, compiled with `-DGATE_NETLIST`, for the power report's switching activity. That build leaves out the bench's four reads of the controller's internal signals. The script also prints one line for each path table, every `summary` line and every failed check.

A check that fails on the design as it stands stays in the bench and is listed in tb/known_misses.txt (scenario, check and reason) and in signoff/pending. The script prints each listed miss that failed, and each that now passes, so the list cannot go stale. It refuses a FAIL line that does not parse, or a count of FAIL lines that differs from ctrl_tb's own count.

The script exits with 1 when a table or the list of misses is missing or garbled, when a compile or a run fails, or when a figure line is missing. Failed checks do not change the exit code, because they are reported as a figure. The whole run takes about 25 s of one core.

| Figure | Meaning | Pass |
|---|---|---|
| failed_checks | Checks that failed in ctrl_tb, the monitors included, less the listed misses | 0 |
| listed_misses | Checks that failed and are listed in tb/known_misses.txt | printed, not judged |
| scenarios_run | Scenarios completed in ctrl_tb | 8 or more |
| reset_unknown_bits | Output bits read as x or z in ctrl_reset_tb | 0 |

## Path model

The tables are in tests/cases/path_tables as the raw output of studies/table.py, two halves for each table (table_NAME_low.out and table_NAME_high.out). Each line `path C F = PS` gives the path from the reference receiver input to the leaf in ps, for C = 0 to 47 at F = 0 and for C = 24 at F = 0, 8, 16, 24 and 31. The halves overlap at C = 24 and must agree there within 1 ps. The path at (c, f) is

    path(c, 0) + fine(f) - fine(0)

with fine() interpolated linearly between the points measured at coarse 24. Where tests/cases/path_tables/fine_NAME.out exists (lines `fine F = PS` for every code, from the fine line's own bench studies/fine_step.py), its delays less that of code 0 replace the interpolated fine(), so the model's fine step grows along the code as the adopted fine line's does. A table that lacks a code, has a line that does not parse, or does not rise with either code stops the run.

| Table | Conditions |
|---|---|
| tt | tt corner, 0.7 V, 25 C |
| ss | ss corner, 0.665 V, 125 C |
| ff | ff corner, 0.735 V, -40 C |
| ss_w2 | ss corner with doubled wire loads (wirescale 2) |
| ss_narrow | derived from ss, fine offsets scaled to 0.8 of the least coarse step |

A table whose first comment line says stand-in was made from the recorded figures (path at code 0, coarse steps alternating between even and odd codes, a linear fine step) until the measured table replaces it. The bench prints a note for every stand-in it uses.

## Reference, divider and detector

The reference is a clock of period T, and clk_div rises on every eighth reference edge. The codes change just after the clk_div edge and are loaded into the path model at edge 4 of the frame, but only when `load` is high (or while the loop is held in reset). The gated pulse leaves at edge 6 with the loaded codes, and the sample is held on pd_q from edge 7, so the read at a clk_div edge reflects the codes set one edge earlier. In search the sample is high when the path modulo 8T lies below T. In tracking it is high when the leaf rose within half a period before the reference edge. Gaussian jitter of 0.3 ps rms is added to the path in the lock, drift, low search, ratio, freeze and mode scenarios. Its seed is made from the scenario's name and the table's index at every reset, so a change of one table or one scenario moves no other result. Chosen reads can be inverted by giving the first read and a three-bit pattern.

clk_hk runs at 100 MHz (10001 ps for the 100 ppm cases), with its edges 3.1 ns away from the reference edges. An outage stops the reference just after an edge, with clk_div held high (edges 1 to 3 of a frame) or low (edges 5 to 7). Outage positions within a rate window are taken from the clk_hk cycle at which the RATE register changes, which the bench finds by moving the period by a fraction of a count for ten windows.

## Scenarios

| Scenario | Stimulus | Checks |
|---|---|---|
| clock_500mhz, clock_400mhz, clock_312mhz | tt table locked, clk_div at 500, 400 and 312.5 MHz against clk_hk exactly and 100 ppm apart, 100 us each | RATE within one count of 160, 128 and 100 at every read, no lor, lock held |
| lock_2g5, lock_4g0 | Reset release with each of tt, ss, ff and ss_w2 | Lock within 640 reference cycles, no restart, error within 1.5 fine steps plus 1 ps over 30 frames, ratio within one of the table's ratio at the calibrated pair, measured above or below (or the reset ratio with calibrated low) |
| rate_2g39, rate_4g11, rate_9g5, rate_80mhz | ss table out of the rate range | Stuck rises and stays, STATUS[2] and STATUS[6] set; lock never rises at 9.5 GHz and 80 MHz, and at 2.39 and 4.11 GHz, where it may rise before the first judged window, it stays low once stuck is up |
| rate_2g41, rate_4g09 | ss table inside the rate range | Lock, no stuck and no restart for six windows |
| rate_gapped_300mhz | ss table at 300 MHz, where clk_hk sees the Gray count unchanged in some samples of every window but never four in a row | Stuck from three gapped windows, no lor, no lock |
| rate_flicker | tt at 4.0 GHz locked, two 100 ns outages 30 clk_hk cycles apart | Stuck from lor rising twice within 64 cycles, then cleared by a judged window, search and lock held three windows |
| restarts | Target below path(0,0), then a register restart, then a good target during the third search | Stuck after two restarted searches (the third restart parks), codes held with search and load low, STATUS[7] and count 3, cleared by restart, count cleared by lock |
| restarts_runaway | tt at 2.5 GHz, the target moving away at two fine steps a decision | Loss-of-lock restarts do not count towards stuck, so the loop parks only when the codes reach 47/31; it ends stuck and unlocked there, and every lock that rose on the moving target was followed by lol |
| path_steps | tt at 3.2 GHz: steps of plus and minus 5 fine steps, 20 ps, then a drift of 2/3 fine step a frame | No lol and lock held for the small steps, lol and restart then relock for 20 ps and for the drift |
| outage_4g0, outage_3g2 | 5 us outages at a window start, mid-window, one cycle before a window end, between two reads of a decision and just after a handover, each with clk_div stopped high and low, then 30 ns and 45 ns | Codes held, lor within 8 clk_hk cycles and falling within 5 of the return, lock low, relock within 256 reference cycles, lock held four windows, no restart or stuck, no lor for 30 ns |
| outage_search, outage_new_rate | 5 us outage during the search, and one at 4.0 GHz returning at 3.2 GHz | Lock after the return; for the new rate a restart and lock on one period, held three windows |
| frequency_* | 2.5 to 4.0 and 4.0 to 2.5 GHz instant and ramped over 1 us, 3.2 to 3.33 and 3.2 to 3.30 GHz | Lock held three windows with the error on one period within 1.5 fine steps plus 1 ps, a restart for 3.33 GHz, and for 3.30 GHz none from the rate rule (a walk of eight decisions may restart it through lol) GHz |
| corrupt_search, corrupt_track | One and two inverted reads of a decision in every pattern, in the second coarse decision and in lock (twice) | One wrong read leaves the decision, two flip it |
| drift_TABLE_2g5, drift_TABLE_4g0 | Every table, 0.1 ps a frame across six handovers each way | Error right after each handover within two fine steps, no run of eight decisions, no lol or restart |
| drift_ss_pairs | ss calibrated on its largest step, then drifted across the smallest | As drift, and the calibration taken at the largest step |
| sweep_ss, sweep_ff | 50 targets across the step from coarse 12 at 3.2 GHz, a reset for each | Lock within 640 cycles, no restart, error within 1.5 fine steps plus 1 ps |
| near_zero | Target 0.4 fine step above path(0,0), then 0.6 below it | Above: lock at coarse 0 without restart. Below: tracking from 0/0, restart after eight decisions (20 to 30 frames), no lock |
| calibration_narrow_fine | ss_narrow at five targets across one coarse step at 3.2 GHz | Stuck, or the reset ratio with calibrated low, and no lock with an error above 1.5 fine steps plus 1 ps |
| calibration_out_of_range | ss_w2 at 4.3 GHz | Stuck and no lock |
| registers | Every register after reset, read-only writes, presets, ratio writes (2, 25, 10), freeze, override in tracking and in search, restart, a lol, a RATIO write with the reference stopped, enable | Reset values, read-back, STATUS bits, CODES, counts, RATE and RATE_LOCKED, ratio refused and taken, ratio used by the next handover, walks, pending while stopped and taken at the return |
| restart_phase | Register restarts landing zero, one and two frames after a decision | Relock, and no code change under three frames apart |
| reset_in_handover, reset_in_lor | rst_n asserted just after a handover, and while lor is high with clk_div stopped | Codes held until the next clk_div edge (until the return, with clk_div stopped), then coarse 32, fine 16 with search and load high; lock within 640 cycles of the release or of the return |
| preset_track | OVERRIDE, RATIO and CONTROL (start_track) written after the register reset while rst_n holds the loop and with the reference stopped, so before clk_div runs, then release | Preset codes with search low at once and after clk_div starts, first step a tracking step from them, lock |
| ready_ratio_N, ready_override_N | RATIO (9) or OVERRIDE (1a07) written on the Nth clk_hk rising edge after reg_rst_n rises (N = 1 to 4), with a register reset for each and rst_n holding the loop on tt at 4.0 GHz. A refused write is made again once the port is ready | Each write taken (read back) or refused with the register at its reset value and STATUS[13] set, as STATUS[12] read before the edge foretells. Edges 1 and 2 refused, 3 and 4 taken. STATUS[13] held over the later write and cleared by writing 1 to it. The OVERRIDE codes reached as a preset with search low, and the first handover after a start in tracking made with the written ratio |
| mode_changes | tt at 2.5 GHz, locked; rst_n, and CONTROL.enable through a write whose clk_hk edge lands at frame positions 1, 4 and 6; a preset (OVERRIDE, CONTROL start_track) written while disabled and enable written at the same positions; then a preset 20 coarse codes away written while rst_n holds the loop, and a second one back | Codes, search and load change only just after a clk_div edge (monitor); coarse 32, fine 16 with search and load high within four frames of the reset; preset reached with search low; relock within 640 cycles, and lock from the preset with no restart; the walk to the second preset keeps every pulse at 4.0 GHz at 40% or more on the tt table |
| freeze_rate_change, freeze_restart | tt at 4.0 GHz, locked with the rate latched, frozen; then the reference moved to 3.8 GHz, or a register restart written | Codes and search unchanged over four rate windows; after freeze is cleared, exactly one search and lock within 640 cycles, held four windows |
| low_search_TABLE | Every table at 3.2 GHz: the target at fine 20.5 of coarse 12 during the coarse search and at fine 10.5 from the fine search on, so the fine result is under 16; then 0.1 ps a frame across four handovers each way | Ratio calibrated at the code below (coarse 11), lock within 640 cycles; every handover within two fine steps, no run of eight, no restart |
| ratio_4_SPEED_TABLE, ratio_20_SPEED_TABLE | Every table at 3.2 GHz, locked; RATIO written as 4 or as 20, then a drift across six handovers each way, at 0.1 ps a frame (fast) and 0.02 ps a frame (slow) | Every handover of a pair parity after its first within two fine steps (the first, a restart and the lol it raises are printed) |
| walk_TABLE | Every table at 4.0 GHz, locked; override walks to (c, 20), down to (c - 10, 4) and back up, c the lock code or 10 | Walk rule at every frame (monitor), codes reached, and the narrowest pulse at 4.0 GHz from the table's edge moves at 40% or more; lock after the override is cleared |

## Monitors

Each monitor runs through every scenario and counts as one check at the end of the run. The bench exempts the frames around a reset release and marks the override walks.

| Monitor | Rule |
|---|---|
| codes_on_clk_div_edge | coarse, fine, search and load change only at a clk_div rising edge, in reset too; only a preset written before the second clk_div edge after the register reset, and the register reset itself, move them at another time |
| coarse_range | coarse never above 47 |
| tracking_steps | with search low before and after, a change is one fine step, or a handover from fine 23 or more to (c+1, f + 1 - r) or from fine 8 or less to (c-1, f - 1 + r) with r in 3 to 24 |
| handover_ratio | every handover uses the controller's ratio of its pair's parity (the lower coarse code), as held at that edge |
| three_frames | code changes at least three frames apart, except in an override walk |
| load | load high exactly in frames whose codes changed, and high while the loop is held in reset |
| lock_not_in_search_or_lor | lock never high with search or lor high |
| lor | lor rises only where the scenario stops the reference, and never with stuck |
| stuck | stuck rises only where expected, and a parked loop keeps its codes with search and load low |
| lol | lol rises only where expected, only from lock and together with a restart of the search, and is low once lock rises |
| override_walk | in an override walk and while the loop is held: with search low, one coarse step, up to four fine steps, or both only in opposite directions a frame; with search high the codes may jump, and search falls only in a frame with no code change. Every walk frame's narrowest pulse at 4.0 GHz is worked out from the table as 50% less the largest of the coarse move, the fine move and the two together, over 250 ps |

## Results

Run with `python3 tb/run_logic.py` on rtl/itadel_ctrl.sv as committed with this file, with every coarse table measured (tt and ss on the circuits of commit 17d0580, ff and ss_w2 on those of commit f02a70b) and the measured per-code fine delays of every table: failed_checks = 0, listed_misses = 2, scenarios_run = 85, reset_unknown_bits = 0, in 44 s of one core (`make rtl` on commit 50efae1).

| Table | Lock at 2.5 GHz (cycles) | Lock at 4.0 GHz (cycles) | Calibrated ratio (2.5 / 4.0 GHz) | Worst error after a handover, drift (ps) | After a low search (ps) | Two fine steps (ps) | Narrowest walk pulse at 4.0 GHz (%) |
|---|---|---|---|---|---|---|---|
| tt | 468 | 491 | 10 / 12 | 2.26 | 1.76 | 2.51 | 44.13 |
| ss | 466 | 443 | 10 / 11 | 3.14 | 2.35 | 3.24 | 41.67 |
| ff | 496 | 443 | 10 / 11 | 1.34 | 1.10 | 2.01 | 45.47 |
| ss_w2 | 445 | 443 | 10 / 10 | 2.75 | 2.76 | 3.50 | 41.86 |

After a RATIO write the first handover of each parity landed 7.6 to 16.2 ps off, and every later one within two fine steps but one (the listed miss below): at 0.02 ps a frame the later handovers were within 1.14 to 2.74 ps, at 0.1 ps a frame within 0.93 to 2.48 ps. A ratio of 20, and at 0.02 ps a frame also a ratio of 4 at tt, ss and ss_w2, landed the first handover far enough off for a run of eight decisions, so lol rose and the search restarted once; those searches calibrated the ratio. Every lock count meets 640 cycles, and none meets the 400-cycle stretch, because the search with its calibration takes 15 decisions (360 cycles) before the two reversals. Relock after a 5 us outage took 91 to 120 cycles, and 139 and 147 after the 45 ns outage, whose lor rises only after the return. After freeze was cleared, one search locked in 369 cycles (rate change) and 393 cycles (register restart). The planted fault (tests/faults/logic_single_read.patch) gives failed_checks = 7.

The listed misses (tb/known_misses.txt):

| Scenario | Check | Seen |
|---|---|---|
| lock_4g0 | ratio_tt | The calibrated even-pair ratio read 12 against the 10.97 fine codes that the tt table's coarse step spans at coarse 10/11, 1.03 off against a limit of one. The calibration reads each of its two codes to the fine code below the crossing with 0.3 ps of noise on every read, so it can be more than a code off; the drift handovers of that table land within two fine steps |
| ratio_20_fast_tt | second_handover | After the loss of lock that a ratio of 20 causes, the search calibrated the ratio while the path drifted by 0.1 ps a frame, about one fine code over the four decisions between its two readings, and took 9 against 10.5 to 11.8. The first odd handover after that search landed 2.78 ps off against 2.51 ps |

## Reset test

tb/ctrl_reset_tb.sv samples every output every 700 ps, stepping reg_addr through all sixteen addresses, and counts each bit that reads x or z. It covers both resets low with clk_div stopped, the register side released and a preset written with clk_div still stopped (shown at once), rst_n released before clk_div starts, clk_div running, a short rst_n pulse between clock edges, rst_n held across clock edges, both resets while running, and clk_div stopped with a reset applied before it restarts. pd_q is random and never unknown.

## Co-simulation in ngspice

tb/cosim_ctrl.v wraps the controller for transistor runs that start in tracking. It writes OVERRIDE (PRESET_COARSE, PRESET_FINE), RATIO (PRESET_RATIO) and then CONTROL with enable and start_track through the register port on the first clk_hk edges after reg_rst_n rises, while rst_n still holds the loop. The ports are flattened by d_cosim into one input and one output vector, in declaration order and with the most significant bit of each bus first.

| Vector | Position | Signal |
|---|---|---|
| input | 0 to 4 | clk_div, clk_hk, reg_rst_n, rst_n, pd_q |
| output | 0 to 5 | coarse[5] to coarse[0] |
| output | 6 to 10 | fine[4] to fine[0] |
| output | 11 to 16 | search, load, lock, lol, stuck, lor |

The inputs come through an adc_bridge with `rise_delay=1e-12 fall_delay=1e-12` and a threshold of vdd/2, and the outputs leave through a dac_bridge with `t_rise=10e-12 t_fall=10e-12`. XSPICE bridges and d_cosim default to 1 ns delays, which would move every code change by a nanosecond. The adc_bridge also adds up to one time step of jitter to clk_div. d_cosim passes no output until its first input event, so the deck drives both resets high at time zero and pulls them low a few picoseconds later.

`sh tb/cosim_smoke.sh` builds the image (PRESET_COARSE, PRESET_FINE and PRESET_RATIO override 20, 26 and 12), runs tb/cosim_smoke.sp in build/runs/rtl/smoke and prints its measures.
