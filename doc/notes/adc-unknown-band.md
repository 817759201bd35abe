# Clock counted twice through an adc_bridge

The code sequencer of the line bench advanced two codes on some ckdiv edges, so the codes ran past the end of their table and went unknown half way through the run.

Cause: an adc_bridge with in_low below in_high gives an unknown level while the input lies between them, and Verilog counts both 0 to x and x to 1 as a rising edge.

Fix: every adc_bridge in the project has in_low equal to in_high (vdd/2), so a monotonic edge gives exactly one event.
