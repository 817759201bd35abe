# Handover error from the fine line's uneven steps

The fine line's step grows along the code, from about 0.7 ps at the lowest codes to 1.5 ps at the highest at tt (studies/fine_step.py), because a unit on the output node counts for less on the fast edges of low codes. A handover at the ends of the fine range spans the top codes when it goes up and the bottom codes when it goes down, so one ratio cannot serve both: at tt one coarse step is about 10 codes at the top and 13 at the bottom. Run on the measured tables with these per-code fine delays, the logic bench saw errors of 3.7 to 5.3 ps right after a handover against two fine steps of 2.5 to 3.2 ps (build/rtl/logic, before the change).

Fix: handovers now leave the fine range at its middle. The loop hands over upwards from a fine code of 23 or more and downwards from 8 or less, to fine + 1 - ratio and fine - 1 + ratio, so both directions span the middle codes, where the steps are close to the ones the calibration measured. The ratio still has to be less than 16 for a handover to land inside the 8 to 23 window; the fine range of 2.4 coarse steps or more keeps it near 13 at most. Each coarse parity keeps its own ratio, learned after its handovers, because the coarse steps alternate by about 5% between even and odd units. With both changes the worst error after a handover in the logic bench's drift scenarios is within two fine steps at every table (tb/README.md).
