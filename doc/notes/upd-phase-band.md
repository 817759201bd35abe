# Turn unit enable close to an edge

In tracking the latch enable of the turn unit opens a fixed time after the reference edge of cycle 4: the retiming flip-flop, div8's output buffers, the coarse upd buffers and the unit's enable gate, about 155 to 160 ps at ss. At lock the whole path is one period, so the edge reaches the turn unit at about half a period less half the difference between the delays after and before the lattice, some 24 ps at ss, whatever the rate. The enable therefore meets an edge at the turn unit at some rates in the range.

The tracking runs at the lock codes measured the enable of unit 13 at ss and 2.5 GHz 15.7 ps before an edge at its forward input, and the enable of unit 10 at tt and 4.0 GHz 8.3 ps before one, both inside the 23 ps band in which the design review expects a handover to split. At ss and 4.0 GHz it was 53.7 ps from the nearest edge and at tt and 2.5 GHz 74.8 ps. A handover was not simulated at these phases, so the split itself is not shown.

Moving the enable to another fixed phase does not clear the band at every rate. The edges at the turn unit come every half period, so the enable is clear from 2.5 to 4.0 GHz only if it opens 23 to 102 ps after the edge that reaches the turn unit just before the reference edge. From these runs that time is about 117 ps at tt and 181 ps at ss. Shifting upd by half a period or adding delay does not help, since the position repeats every half period.

The present chain of retiming flip-flop, output buffers, upd buffers and enable gate cannot be made that short. Timing the turn unit's load from its own edge, as the fine line's load is (R16), would remove the dependence on the rate. This is open.
