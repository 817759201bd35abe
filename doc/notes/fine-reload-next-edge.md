# Fine load and the next edge

A first version of the jitter bench's path deck at ss held the fine line's upd high from 110 to 835 ps, over the rise of the first line edge at the fine output (about 742 ps), so the fine register sampled its unchanged code 16 there and loaded it again at that pulse's fall (about 942 ps). The next edge passed the fine line 0.33 ps later than the edge after it, from fine_mid to fine_out (337.17 ps against 336.84 ps from the reference receiver's input), while the edges before the fine line agreed within 0.05 ps. sel4 read 0.665 V before and after, with the 26 mV bump above the supply that every high pulse at the fine output couples into it.

The run was `benches/jitter.py` at ss on that deck, run folder build/runs/jitter_try_ss (edges launched at 405, 805 and 1205 ps).

Cause: not traced. The shift lies in the fine line's output stage, which carries the low-side load and the register's sense of the output, and it lasts one edge. The product loads the fine code only in frames whose code changes, so in lock it never reloads an unchanged code, but the first edge after every tracking step may carry the same extra 0.3 ps beyond its fine step (2.06 ps at ss). The code-step bench measures the edges after real loads on transistors and is where such an error would show.

Fix in the jitter bench: both lines now load from one upd pulse while the line is idle, before the first line edge, and no upd edge falls near a measured edge.
