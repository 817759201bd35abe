# Coarse turn select loaded too late in search

With doubled wire loads at ss the line bench measured the frame at coarse 2 about 32 ps long, a 52 ps step from coarse 1. In search the line is idle when upd rises, and when an odd unit starts to pass its turn select can only fall after its own forward select has risen and the change has run down the lattice and back: upd buffers, forward enable, forward latch, sfo, the forward, turn and return NANDs of the next pair, rin, the turn enable, the turn latch and sto, about 14 gates. The turn enable is itself gated by upd, so the chain must finish while upd is still high, not only before the launch.

A coarse-only probe at ss with doubled wire loads (studies/coarse_settle.sp, code 1 to 2, upd of 250 ps through 200 ohm, crossings at 0.35 V) measured the chain before and after the select logic was resized:

| Node | 2-fin select logic | Resized |
|---|---|---|
| sfo of unit 1 after upd rises | 107 ps | 78.5 ps |
| et of unit 1 | 198 ps | 162 ps |
| sto of unit 1 | 237 ps | 189 ps |
| upd falls | 249 ps | 249 ps |

Before the change the turn select fell 12 ps before the enable closed, and in the line bench the margin was gone. The select drivers (sfe, ste, sfo, sto) now have 4 fins for the 16+16 fin lattice inputs, the latch gates 2 fins, the enables and unit decode 3 fins, and the upd buffers 16 and 24 fins. The predecode outputs were raised to 6 fins (4 for the equality gates) for their six to eight unit decoders. The keepers and the 1-fin inverters on fo and rin are unchanged, so the lattice load is the same. The gated pulse now leaves at cycle 6, two periods after upd, so the selects have settled well before it comes.
