# Loop bench preset lost to the divider's start-up edge

With the controller of commit 8bb73fe the loop bench stopped at tt in its stand-in settle with "the lock flag never rose, or it fell again before the end" (`make loop CORNER=tt`, settle folder build/runs/loop_tt_first/settle, and the same with `signoff sim signoff/itadel.toml loop --corner tt`).

The wrapper tb/cosim_ctrl.v writes OVERRIDE, RATIO and CONTROL on the burst of clk_hk edges after the register reset, and releases rst_n at 0.74 ns. div8 makes a start-up ckdiv edge 67 ps after the register reset, as the supply ramps from zero over 100 ps, before the register block has left its own reset. The controller of 8bb73fe showed a preset at once only until clk_div first ran (design review R35), so that edge latched the search start, 32/16 with search high. The codes stayed there through frame 0, jumped to the preset with search still high at frame 1 (3.86 ns at tt and 4.0 GHz) and search fell at frame 2 (5.86 ns). Before, the preset was shown from the CONTROL write at 0.55 ns.

The stand-in fit averaged the leaf error from 2 ns after the release. Its window took the gated pulse launched from 32/16 with 17 edges at the start codes, so the tree stand-in was moved 4.4 ps too little. The stand-ins then ran 4 ps shorter than the table, and the settle from (8,25) made eight decisions up and searched again at 55.9 ns, where the model on the table locks at frame 30 at (10,18).

Fix: the controller shows the preset at once until the second clk_div edge after the register reset (two flip-flops, commit 6356b6b), so a single start-up edge no longer ends it, and a start in tracking held at its preset leaves reset straight into tracking, where the first version spent one frame in its walk state. The loop bench then starts from its preset at its first frame as before, with its first decision at frame 5. A change to the bench that started its windows at the first fall of search (commit b786587) was made first and taken back once the controller was fixed (commit 2d0bfdb). The loop model follows the controller and agrees with it at every ckdiv edge in tests/test_model_rtl.py, this start included.

benches/loop_full.py, whose whole-loop runs are recorded outside the sign-off, starts the same way and was not run with this controller.
