# Calibrated flag read from the wrong RATIO bit

Failure: the logic bench's drift_ss_pairs checked that its search had calibrated on the largest coarse step by reading bit 8 of the RATIO register. Bit 8 is the lowest bit of the odd pair's ratio; the calibrated flag is bit 15. The check passed because the odd ratio there was 11, an odd number, and would have passed on any odd ratio whether the search had calibrated or not.

Fix: the check and its summary line read bit 15 (design review C28). The scenario reads calibrated 1 with ratio 11 at coarse 12/13, and the check still passes.
