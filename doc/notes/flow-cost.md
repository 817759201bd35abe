# Sign-off cost with the flow

Failure: the first CI run with the flow bench (commit f1b51be) came to 211 CPU minutes by the benches' own counts, over the sign-off's 210. The flow and its fault took 14.4 and 15.3 minutes, and the benches that were in the CI run before counted 18% more than there (181 against 152 minutes).

Cause: the flow ran on two threads beside the eight benches that signoff runs at once, so every bench shared its core, and the layout fault (the Gray count's bound written in ns) ran the whole flow with its repair steps.

Fix: the flow bench runs on one thread, which costs the flow no more on an idle machine (13.3 against 13.7 minutes), and the layout fault is an iteration cap left on the detailed router, which stops routing after its first repair pass (10.8 minutes as the flow alone). The next CI run (commit 5de3fe8) came to about 200 CPU minutes with the same figures (doc/runs.rst, CI runs with the flow). No floorplan or routing setting cut the flow by more than a minute, since detailed routing sets its cost (doc/runs.rst, Floorplan and threads).
