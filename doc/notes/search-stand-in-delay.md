# Ideal line stand-in in the search bench

The search bench first stood in for the line with a lossless transmission line between controlled-source buffers. At ff it failed with delays of 1 to 10 ps even at a 1 ps step, while 20 ps and longer passed. The stand-in is now an adc_bridge, a d_buffer and a dac_bridge with every delay set. The first frame after power-up shows a spurious ckdiv crossing and no gated pulse, so frames that start within eight periods of the start are not judged.
