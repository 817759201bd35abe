# Fine code loaded in the middle of an edge

The first load window was a NOR2 of the line's input and output feeding a NAND2 with upd. It closed three gates after the input rose, so a code could load while an edge was in the line, and a 0 to 31 change made a 5 ps runt at tt (studies/fine_load.sp).

Fix: one NOR3 of the inverted upd, the input and the output, with a 6-fin pull-up stack driving the pass gates directly, and pass gates sized to each bit. A weaker 3-fin NOR3 failed to write bit 4 at ss, and buffering it with two inverters made the closing path three gates long again (a 4.5 ps runt at ff).

At ss and 4.0 GHz with code 31 the quiet window (input and output both low) was only about 50 ps. A one-period upd could split it into two pieces, each shorter than the enable latency and the latch write, and one load in a sweep of the upd phase was missed. In a locked loop the phase of upd against the line is fixed, so such a miss would repeat. The register now loads on the fall of the line's own output (fine-load-on-edge.md).

A change of D picoseconds that is loaded between two edges shortens one low pulse by D. At 4.0 GHz that allows about 20 codes at tt and 12 at ss in one change. Tracking moves one code and a handover about 12, so both fit, but a 0 to 31 change does not.
