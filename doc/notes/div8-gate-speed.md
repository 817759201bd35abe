# Pulse gate too slow in rvt

An rvt NAND-NAND gate measured 16.6 to 19.4 ps at ss against 15 ps. The gate is the only path-critical logic in div8, so it was moved to lvt. The first lvt sizing left 0.7 ps of margin and 2.8 ps between rising and falling delay at ss and 4.0 GHz. Widening the lower n devices on the static inputs balanced it: 11.95 ps rising and 11.96 ps falling at ss (studies/div8_frame.sp).
