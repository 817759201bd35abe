# Fine load and the next edge

A first version of the jitter bench's path deck at ss held the fine line's upd high from 110 to 835 ps, over the rise of the first line edge at the fine output (about 742 ps), so the fine register sampled its unchanged code 16 there and loaded it again at that pulse's fall (about 942 ps). The next edge passed the fine line 0.33 ps later than the edge after it, from fine_mid to fine_out (337.17 ps against 336.84 ps from the reference receiver's input), while the edges before the fine line agreed within 0.05 ps. sel4 read 0.665 V before and after, with the 26 mV bump above the supply that every high pulse at the fine output couples into it.

The run was `benches/jitter.py` at ss on that deck, run folder build/runs/jitter_try_ss (edges launched at 405, 805 and 1205 ps).

Cause: not traced. The shift lies in the fine line's output stage, which carries the low-side load and the register's sense of the output, and it lasts one edge. The product loads the fine code only in frames whose code changes, so in lock it never reloads an unchanged code, but the first edge after every tracking step may carry the same extra 0.3 ps beyond its fine step (2.06 ps at ss). The code-step bench measures the edges after real loads on transistors and is where such an error would show.

Fix in the jitter bench: both lines now load from one upd pulse while the line is idle, before the first line edge, and no upd edge falls near a measured edge.

## The fine block deck on the keyed fine cell

The CI run of commit 36eef7a stopped the model and offset benches at ss in the fine block deck: "fine code 0 measured 63.01 and then 63.14 ps, so a code did not load or settle" (repeat tolerance 0.1 ps). The deck ran codes 0 to 31 and then 0 twice, with an upd before every pulse, so its last pulse followed a reload of the unchanged code 0. A rerun of the deck alone at ss (run folder /work/runs/fine_ss, outside the repository) gave 63.005 ps at the first code 0, 62.972 ps after the change from 31 to 0 and 63.138 ps after the reload: the whole-range change loads correctly, and the reload alone delays the next edge, by 0.17 ps on the keyed fine cell. A first reading of the failure in doc/runs.rst put it on the load path through the cx multiplexer; the rerun shows that reading was wrong.

A first fix gave no upd to the last pulse, so that it followed no load at all. The rerun at ss then gave 63.005 ps first and 63.007 ps last, but at tt 43.388 and 43.321 ps and at ff 30.656 and 30.584 ps, and with the planted fault fine_small_loads at tt 43.421 and 43.320 ps, a miss of the 0.1 ps tolerance that stopped the faulty model bench instead of letting it fail its rows. A pulse with no load before it comes up to 0.1 ps earlier than the first pulse after a load, which every code's own pulse is.

Fix: the deck ends on the first pulse after code 0 is loaded again from 31 (FINE_SEQUENCE in itadel/blocks.py), so the repeat is taken like every other code. It differs from the first code 0 by 0.016 ps at tt (43.388 and 43.404 ps), 0.037 ps at ss (63.005 and 62.968 ps) and 0.000 ps at ff (30.656 ps), and by 0.002 ps with fine_small_loads at tt. The cause of the reload shift itself is still not traced (design review C17).
