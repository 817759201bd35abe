# Handover split across two edges

A tracking handover changes the coarse turn point and the fine code in one frame. Each part loads locally: a coarse unit's selects load while its forward input is low, which is the controlling level of its forward NAND, and the fine code loads on an edge of the fine line's own output. An edge sees the new delay only if it meets both new parts. When the two parts take effect on different edges, the edge in between moves by a whole coarse step (about nine fine steps) or by the whole fine change, which is the case of a 42.4% pulse measured at ss and 4.0 GHz.

The critical unit is the lower of the two turn units of the handover: unit c for a handover from c to c+1, unit c-1 for a handover from c to c-1. Its boundary edge is the last falling edge at its forward input before upd opens its latch. Every unit loads on a falling forward input, but the forward NANDs invert, so in terms of the reference that edge is a falling edge for an even unit and a rising edge for an odd one. A fine register clocked on one output polarity therefore meets the coarse boundary on the same edge for units of one parity and half a period off for the other. This is the cause of R15.

With the clocking polarity chosen by the parity of the critical unit, the two parts meet on one edge in lock under two timing conditions. Let A be the delay from the reference receiver input to the critical unit's forward input, C the delay of driver and tree, and u the delay from the reference edge of cycle 4 to upd at the latches. In lock the path is one period, and working the edge times through gives:

- u is less than A, so upd rises after the boundary edge has passed the critical unit, and
- u + C is less than half a period (125 ps at 4.0 GHz), so the fine register has not yet been clocked by that edge when upd rises.

By the recorded block delays both should hold at the 4.0 GHz lock codes of every corner (A of about 85 ps or more, C of 35 to 52 ps, u of 30 to 60 ps); this is an estimate, not a simulation. The fine cell then needs the parity of the critical unit, which depends on the direction of the handover, so the controller would have to supply it (for example a port that gives the parity of the lower of the old and new coarse codes).

Status: not built. The fine register loads on the fall of its own output two to three periods after upd, and the turn unit's selects load within upd. On the present circuits the code-step bench found no split at tt (coarse 10 to 11) and a split by one edge at ss and at ss with doubled wire loads (coarse 5 to 6), with the pulse still at 42% of the period (doc/runs.rst).
