# Receiver first cut too slow, and uneven at the corners

The first receiver used rvt devices, 8 n and 9 p fins in its first stage. From its input to the loaded path branch it took 32.6 ps rising at ss, against the 25 ps budget line.

Cause: most of the delay came from the slow input edge (63 ps from 20 to 80% at ss) that the leaf buffer gives through 200 ohm and 2 fF.

Fix: lvt devices throughout and 8 n with 11 p fins in the first stage, which brought the delay to 24.4 ps at ss (studies/rx_delay.sp). With doubled wire loads it is 27.4 ps, which is over that budget line, while the path as a whole keeps its margin.

The first stage's switching threshold also moves by +8 mV at ss and -7 mV at ff, which the slow input edge turns into a difference between rising and falling delay. The p fins of the second and fourth stages were set to centre it, leaving -0.6 ps at tt, +1.5 ps at ss and -1.1 ps at ff.
