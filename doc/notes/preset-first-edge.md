# Preset lost to the supply ramp's ckdiv edge

Failure: with the controller's outputs made registers on clk_div (design review R35), the loop bench at tt stopped with "the lock flag never rose". Its codes showed coarse 32 and fine 16 with search high from 19 ps, and reached the preset (8,25) only at 3.86 ns, with search still high, and search fell at 5.86 ns. The bench had written OVERRIDE, RATIO and CONTROL by 0.74 ns, before the divider's first edge, and expected to start tracking from the preset at the first frame.

Cause: the deck ramps the supply from zero over 100 ps, and ckdiv rises with it. The controller saw that as a clk_div edge just after the register reset was released at 40 ps, so a single flip-flop marking the first edge let the outputs leave the combinational preset before the preset was written. The registers then took the reset preset of a search, and the written one arrived through the held walk two frames later.

Fix: the outputs show the combinational preset until the second clk_div edge after the register reset (two flip-flops), and at that edge the output registers take the preset. A start in tracking held at its preset now also goes straight to tracking at release, where the first version spent one frame in its walk state. The logic bench's edge monitor exempts output changes until the second edge accordingly.
