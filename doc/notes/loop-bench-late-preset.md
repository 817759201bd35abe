# Loop bench with a preset written after the divider's first edge

With the controller of commit 8bb73fe the loop bench stopped at tt in its stand-in settle with "the lock flag never rose, or it fell again before the end" (`make loop CORNER=tt`, settle folder build/runs/loop_tt_first/settle).

The wrapper tb/cosim_ctrl.v writes OVERRIDE and CONTROL on the burst of clk_hk edges after the register reset, and div8 makes a start-up ckdiv edge 67 ps after that reset, before the register block has left its own reset. The controller now shows a preset at once only until clk_div first runs (design review R35). That edge therefore latches the search start, 32/16 with search high. The codes stayed there through frame 0, jumped to the preset with search still high at frame 1 and search fell at frame 2 (3.86 and 5.86 ns at tt and 4.0 GHz). Before, the preset was shown from the CONTROL write at 0.55 ns.

The stand-in fit averaged the leaf error from 2 ns after the release. Its window took the gated pulse launched from 32/16 (+58.8 ps at 3.89 ns) with 17 edges at the start codes (-19.8 ps), so the tree stand-in was moved 4.4 ps too little. The stand-ins then ran 4 ps shorter than the table, and the settle from (8,25) made eight decisions up and searched again at 55.9 ns, where the model on the table locks at frame 30 at (10,18). The transistor step would have read the jump at frame 1 as its first correction.

The fit window, the settle's check that search stays low and the corrections of the step now start when search first falls after the release (start_up_end in benches/loop.py). With that the bench at tt settled where the model said and gave step_error_pct 0.16 (doc/runs.rst, Loop model after the controller repairs). The presets cannot be written before that first edge, which comes before the register block leaves its reset. The loop model takes the presets as written before the first edge and agrees with the controller from frame 2 on (tests/test_model_rtl.py).

benches/loop_full.py, whose whole-loop runs are recorded outside the sign-off, starts the same way and was neither changed nor run with this controller.
