# STATUS read lor through unsynchronised clk_div terms

Failure: the first run of the controller through the flow, with the two clocks timed against each other except at the listed crossings, gave a setup slack of -1555 ps at the slow library on reg_rdata[0], from div_run on clk_div through lor to the register port (doc/runs.rst, Controller through the flow). STATUS[0] and STATUS[3] were built from the lor output, which is lor_raw with the stuck output masked off, and stuck holds park_stuck and rate_stuck_sync, both on clk_div. A read of STATUS could therefore catch a bit that changed on a clk_div edge just before the clk_hk edge that took it, a crossing with no synchroniser and not in the datasheet's list.

Fix: STATUS takes lor from clk_hk terms alone, lor_raw masked by the snapshot of the parked state and the clk_hk rate flag, which are the same terms that STATUS[2] already used for stuck. The lor output keeps its mask from the stuck output, so that lor and stuck are never high together at the ports. It is a level for the receiver to synchronise, and the constraints hold the paths into it from both clocks to 30% of the clk_div period with no exception. In steady state the STATUS bit and the port agree; they can differ for the few clk_hk cycles that the snapshot takes after stuck changes.

Test: the logic bench gives failed_checks 0 with its two listed misses on the change, and the flow's next run met every slack row with only the listed crossings excepted.
