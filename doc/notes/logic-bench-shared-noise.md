# Logic bench noise shared across scenarios

Failure: with the ss table with doubled wire loads measured (tests/cases/path_tables/table_ss_w2_*.out, in place of its stand-in), the controller bench failed two checks on tables that had not changed: drift_tt_2g5 handover_error (one handover 3.17 ps off against two fine steps, 2.51 ps) and drift_ff_4g0 handover_error (2.25 ps against 2.01 ps). With the stand-in the same bench had no failed check, and its worst handovers were 2.26 ps at tt and 1.95 ps at ff. With the ff table measured as well, it had no failed check again (worst handovers 1.96 ps at tt and 1.87 ps at ff), and the listed miss at tt (the calibrated ratio 1.03 off) did not occur.

Cause: tb/ctrl_tb.sv draws the detector's sample noise from one seed for the whole run. The lock scenarios run every table in turn, and a table whose lock takes another number of decisions uses another number of draws, so every later scenario on every table sees other noise. The tt and ff drift checks, and the tt ratio check, pass or fail with the draw of the noise, and a draw of the same spread moves a worst handover past two fine steps. Those handovers after a slow drift are the ratio findings R32 and R33.

Fix: the seed is made from the scenario's name and the table's index at every reset (tb/ctrl_tb.sv, name_seed), so each scenario's result depends on its own table alone. The handover errors themselves were the controller findings R32 and R33, repaired since, and the drift bias of doc/notes/learning-drift.md.
