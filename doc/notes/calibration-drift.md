# Calibration under a fast drift

Failure: in the logic bench scenario ratio_20_fast_tt, RATIO written as 20 at tt made the first handover land 11 ps off, which raised lol and restarted the search, as it should. The search ran while the path drifted by 0.1 ps a frame and calibrated the ratio at 9, against 10.5 to 11.8 in the tt table, so the first odd handover after that search landed 2.78 ps off against two fine steps (2.51 ps).

Cause: the calibration reads the crossing at one coarse code at the end of the fine search and at the next code four decisions (twelve frames) later. A drift of 0.1 ps a frame moves the target by 1.2 ps, about one fine code at tt, between the two readings, and the ratio takes all of it. The loop has no measure of the drift during a search.

Fix: none built. The first handover of each parity learns the ratio again, with the drift correction of doc/notes/learning-drift.md, so the later handovers land within two fine steps. At 0.02 ps a frame the same scenario gives no miss. The check stays in the bench as a listed miss (tb/known_misses.txt). A calibration that reads the first code again after the second, and takes the mean, would cancel a steady drift at the cost of four decisions of lock time.
