# Tree replica too slow with the planned buffer sizes

The first tree used rvt inverters of 8+8 fins for the trunk buffer and the leaf buffers. Its delay was 81.9 ps rising and 83.8 ps falling at ss, against a share of about 35 ps of the 65 ps driver and tree budget.

Cause: the gate capacitance of the kit is about 0.055 fF a fin (0.88 fF for a 16-fin inverter at tt), so the stated wire loads of 4 fF, four times 2 fF and 8 fF a leaf gave fan-outs of about 13 to 14, not four.

Fix: slvt devices, 24+24 fins for the trunk buffer and 16+16 for each leaf buffer. The tree now takes 30.7 ps rising and 30.0 ps falling at ss (studies/tree_delay.sp). Fan-out four cannot be met with the stated loads at any size that the driver can drive, so the trunk buffer runs at about 5.4 and the leaf buffers at about 5.6; the delay budget holds. Leakage of the slvt devices is 2.2 uA at ss and 125 C.
