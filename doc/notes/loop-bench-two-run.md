# Loop bench in two runs

The loop bench measures the blocks, settles the loop on stand-ins fitted to them, then runs the whole transistor deck over a step of the loop error and compares it with the loop model. Each of these failures was met while it was built; the runs are in doc/runs.rst.

## Start two coarse steps from lock

A start two coarse steps from lock in path (18 to 22 fine steps) never settled in tracking. Eight decisions one way raise loss of lock, so the controller searched again at frame 25. The model showed it on the tt, ss and ff tables, and a stand-in run from (12,19) at tt searched again at 55.9 ns. The start is now chosen in the model: a coarse code two or three from the lock code, the farthest in path from which the noiseless model settles in tracking across a handover with the path moved a picosecond either way.

## lor from the register writes

The presets are written on fast clk_hk edges while the Gray counter has not yet moved, so the reference monitor raises lor. Its first sight on the divided side clears the reads, and in the first transistor step the first correction came a frame later than in a run without it. The settle writes on six edges, so lor rises while the loop is held and clears the reads at the first frame. The transistor step writes no ratio and uses four edges, and lor stays low. The model is given the register release, the clk_hk edges and the divider's start-up ckdiv edge seen on the transistors.

## Stand-in detector and bridge delays

At a 2 ps step the stand-in detector's bridges sample at time steps, so its threshold moved by up to a step, and a stand-in settle at tt read a leaf 0.9 ps late as short and searched again. At a 0.5 ps step the threshold holds, but each bridge then adds less than the 4 ps the stand-ins take off, and the stand-in path was 4 ps short of the table. A short run at the start codes now measures the difference, and the tree stand-in is moved by it (4.1 to 4.5 ps), with a check that 0.3 ps or less remains.

## Multiplexer delay at ff

The table stand-ins pick each code's tap through multiplexers worth 11 ps, which were taken off the tree stand-in. At ff the tree is 12.3 ps, and the tree stand-in came to -2.7 ps. The driver now takes what the tree cannot.

## Memory of long transistor runs

The search from reset at 2.5 GHz (250 ns) was killed by the kernel at 5.1 GB, because the deck kept every node. The loop deck now saves only the vectors it writes.

## signoff's netlist

Under sign-off $SIGNOFF_NETLIST is a list of .include lines. The block measurements flattened it as text for the noise deck, found no subcircuit rx and stopped; the model bench would have failed at every corner. A fault run showed it before the whole sign-off did. The includes are now read in (itadel.spice.read_netlist).

## The planted fine-line fault

The top fine bit switching half its loads made lock_cycles_2g5 2,561 at tt on an earlier version of the block measurements, but 590 to 593 at every corner on the final one, under the 640 of the row. In the model a whole dead fine bit still locks within 593 cycles: a dead fine bit slows the lock and does not stop it. The fault was taken out of the sign-off and the item stands in signoff/pending.
