# Fine line loads: lopsided switch, floating node and uneven ranges

An n-only switch in series with each unit's gate capacitor gave one edge 2.2 times the range of the other, because the threshold drop limits the swing that the capacitor sees on one edge. Transmission gates fixed it.

An off unit's capacitor node floated and gave NaN at the operating point. A pull device now parks it at the line's idle level, which also stops charge from being dumped onto the line when the unit is switched in.

With every unit on the inner node, the falling range was 23% longer than the rising range at ss, from the p to n strength ratio. The units are now split between the inner node and the output, and the second stage has a 4-fin n device. The two ranges agreed within 6% at every corner. The later device-dominated units (fine-load-on-edge.md) carry an n and a p gate capacitor each, and the ranges are checked by studies/fine_step.py.
