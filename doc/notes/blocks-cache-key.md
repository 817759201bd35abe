# Block measurements not shared under signoff

Failure: in the CI run of commit 36eef7a the model and loop benches both printed blocks_cached = 0 at every corner, so each simulated the blocks (4.4 to 7.3 CPU minutes a corner in that run) that the shared cache under build/cache/blocks was built to simulate once.

Cause: the cache key hashed the netlist file that signoff names in SIGNOFF_NETLIST, and that file's first line is a comment with the bench's name ("* The cells of bench model"), so the two benches never had the same key. Outside signoff the key hashed the cell netlists themselves and the cache was shared.

Fix: itadel/blocks.py, cache_key: under signoff the key takes the files that the netlist file includes and its lines other than comments, so benches given the same cells share one measurement (tests/test_blocks.py). Any change to a cell netlist still changes the key.

A first CI run of the fix (commit dce9222) stopped in pytest on the fresh clone: the key read the cell netlists under build/cells before it looked for signoff's netlist file, and pytest runs before the netlists are made, so the two key tests failed with "no cell netlists in build/cells". The key now reads build/cells only when signoff names no netlist file (commit 4d5ba58), and the tests were run on a fresh clone before the CI run.
