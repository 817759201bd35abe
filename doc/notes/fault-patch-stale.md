# A planted fault that no longer applied

Failure: in the CI run of commit 36eef7a the fault fine_small_loads ended in an error, "1 out of 2 hunks FAILED -- saving rejects to file cells/fine_load_low.sch.rej", so the fault was never planted and counted as not caught.

Cause: the patch carried the old comment line of cells/fine_load_low.sch ("x is held at vss while off"), which the parking rails of the keyed fine cell had changed to "x is held at park while off", so its context no longer matched.

Fix: the patch was made again from the present cells, with the same change (both gate capacitors of both load cells at 2 fins instead of 14) and the same first lines; `git apply --check` takes all four fault patches on the present tree. A cell edit that touches a patched file needs its patch made again.
