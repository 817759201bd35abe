# Both parts of a handover keyed to one edge

A tracking handover changes exactly one coarse unit, the lower of the two turn units (unit c going from turn to pass when the code steps from c to c+1, unit c-1 going from pass to turn when it steps from c to c-1), and it changes the fine code. Units at or beyond the turn hold the same selects before and after. The leaf moves by the net change alone only if one edge is the first to see both new parts, at every rate and at every parity of that unit.

## Where each part can load

A unit's selects can only change glitch-free while its forward input is at the controlling level of its NANDs (low), so an even unit (whose forward input has the polarity of the line input) loads after a falling edge of the line input and its first new edge is a rising one, and an odd unit loads after a rising edge and its first new edge is a falling one. The fine register switches gate loads on mid and out, so it can load in either half period as long as the parked units wait at the level that the node has in that half period. The fine register therefore takes its half period from the parity of the changing unit (port par, driven by the controller), and its parking rails follow par.

## Why a fixed upd phase cannot key both

Call the edge after which the changing unit loads e-1 (the idle-making edge) and the first new edge e. Let F be the delay from the line input to the changing unit and L the delay of the coarse and fine lines together. An enable that rises at one fixed time after the reference edge is met by unit k and by the fine register at times that differ by the delay between them (D = L - F). If it arrives between e-1 passing the unit and e-1 leaving the fine line, the unit takes e as its first new edge and the fine register e+2, which is a split. That band is D wide in every period, and D runs to about 100 ps at the lock codes, so the band can be avoided at no fixed phase over 2.5 to 4.0 GHz. The turn unit's own latch enable has the same problem on its own (doc/notes/upd-phase-band.md).

## The chosen timing

Each load point samples a common token, tok, with a latch clocked by its own edges, and loads after the first idle-making edge that follows the half period in which it took the token:

- Every coarse unit has a set-reset latch (mbe for an even unit, mbo for an odd one). It is set while tok is high and the unit's forward input is high (its busy half period), held through the unit's own enable once the input is low, and cleared when tok falls. The unit's select latch then opens after the next falling edge at its forward input. An odd unit in tracking also waits for fo low before either select may change, because a select written while fo is high sends an edge of its own into the lattice. In search the line idles, so srch stands in for the forward input and the ordered enables of the odd unit keep a jump clean, as before.
- The fine register keeps its sample and arm latches, clocked by cx (out, or out inverted when par is high): sample follows tok while cx is low, armed takes it while cx is high, and the register loads while cx is low and armed is high.
- div8 launches tok half a period before e-1 passes its own clock: tok is upd, a fixed delay u after a rising edge of ck, when par is low, and upd retimed on the next falling edge of ck when par is high. In both cases tok follows the non-idle-making edge e-2 by a fixed delay d (about u plus two buffers).

Working the edge times through, with g the delay of the pulse gate and every time taken from the edge e-2 at the divider's clock:

| Point | Takes the token at | Condition for taking e-1 |
|---|---|---|
| changing unit | the busy half period from e-2 to e-1 at the unit, g + F to g + F + T/2 | d between g + F - T/2 and g + F + T/2 |
| fine register | the rise of cx as e-2 leaves the fine line, g + L | d between g + L - T and g + L |

In lock the whole path is one period, so L is less than T less the receivers, driver and tree (about 100 ps), F is less than T/2, and L is more than 100 ps at every lock code from 2.5 to 4.0 GHz. With d of about 40 to 60 ps both conditions hold at every rate in the range and at every lock code, with some 40 ps or more of margin on each side, so the unit and the register both load after e-1 and the edge e is the first to see both new parts. No condition depends on where upd falls against the line, so the band of R31 does not arise. Both latches resolve a late token within a half period of the line's own clock, which is far from either bound.

## Where the keying stops

The fine register's bound g + L - T < d fails for a path longer than about a period plus d - g, that is, with more than two edges in flight between the line input and the fine output. The register then takes the token one period early and the coarse part lands on the edge after. This is so for the 2.5 GHz lock codes clocked at 4.0 GHz (about 1.6 periods), which the code-step row runs at the 4.0 GHz rate for its pulse (design review R39): those handovers still move one edge by 8.5 to 8.9 fine steps, with the narrowest pulse at 40.42% at ss (doc/runs.rst, Handovers keyed to one edge). Tracking holds such a path only out of lock, after a rate step that the rate check restarts, or in an override walk far from lock. Keying loads on paths of several periods would need the token carried from unit to unit along the lattice, with a latch on each return node as well, which costs about as much again as the keyed enables.

A tracking frame can only load the unit at the turn and the units whose forward input runs: a unit past the turn has no edge to key its load to. A code change of more than one coarse code in one tracking frame therefore stalls after about one unit (the code-step bench's first runs moved from coarse 4 to 12 in tracking and unit 12 never loaded). The controller never does this, since its walks move one coarse code a frame, and the code-step bench moves between blocks of handovers with a search frame.

## Cost

The keyed latches add 7 devices to each even unit and 13 to each odd one, 480 in the lattice, and the fine register and div8 add 117 more, 597 in all (3,226 to 3,823 devices in div8 and the two lines). Side by side at ss the line bench took 24% more CPU time and the duty bench 17% more (doc/runs.rst, Cost of the keyed enables). The new devices also changed every mismatch seed's draws for the lattice, which took the duty bench at ss over both rows and led to the 32-fin lattice (design review C38).

## Status

Built: cells/coarse_pair.sch, cells/coarse.sch, cells/fine.sch, cells/fine_load_high.sch, cells/fine_load_low.sch, cells/div8.sch, the controller's par output and the code sequence of the line benches. At every lock code at its own rate, at tt, ss and ff, one edge moved at most 1.71 fine steps beyond a handover's net change, and the changing unit's enable opened at least 70 ps before the next edge (doc/runs.rst, Handovers keyed to one edge).
