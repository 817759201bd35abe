# Loop bench and the start-up search frame

Failure: in the CI run of commit 36eef7a the loop bench stopped at tt in its stand-in settle with "the stand-in settle searched again", so lock_tt, lock_corners and model_agreement had no value. The settle starts in tracking from a preset, and the bench failed on any high level of search after the release.

Cause: the controller now runs its first frame after start-up in search, so that every select loads the preset (design review C40). In the settle at tt (run folder /work/runs/loop_tt, outside the repository) search was low at the release (0.74 ns), rose with the first divided clock edge at 1.86 ns and fell one frame later at 3.86 ns; the codes did not move in that frame, and the loop then tracked from (8,26) to lock at (10,17). The bench's check was older than the controller's change.

Fix: benches/loop.py, check_one_search_frame: after the release search may be high once, for at most one frame and a period, starting within the first two frames; a second high level, a longer one or a later one still fails the bench (tests/test_loop_step.py).
