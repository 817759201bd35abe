# Narrow pulse on a coarse step down in the override walk

The override walk moves one edge by one step a frame: coarse by one towards its target, with fine held unless it moves the other way. Walking down from (14,20) to (4,4) at ss and 4.0 GHz, the code-step bench still measured a narrowest leaf pulse under the specification's 40%, for two separate reasons. The runs are in doc/runs.rst (Override walk with one edge a frame).

## Late edge at the step from 13 to 12

With the corner's own wire loads the high pulse of the step from (13,20) to (12,20) closed to 36.08% at the leaf (36.32% at the driver). The first rising edge of that frame left the coarse line 11.6 ps later than the edge before it, although the new code is a coarse step shorter, while the falling edge before it had already taken the shorter path. Fine did not change in that frame.

Two tracking runs at code 12 placed the latch enable of unit 12 against the edges at its forward input:

| Run | Enable after the reference rise (ps) | Enable to the nearest edge (ps) | Late edge in the walk |
| --- | --- | --- | --- |
| ss, build/runs/walk_phase_ss_12 | 225.7 | 24.2 | yes, 11.6 ps |
| ss, wirescale 2, build/runs/walk_phase_ss_w2_12 | 238.3 | 11.6 | no |

In both the nearest edge is the next rising edge. The most likely cause is the turn unit's selects changing while that rising edge passes the unit, so the edge sees a partly switched turn (the case of design review R31 and doc/notes/upd-phase-band.md, met here at a code that is not a lock code). The collision would then depend on when the selects switch after the enable, not on the enable alone, because the case with the enable nearer the edge was clean. The select nodes inside the unit were not probed during the walk, so the cause is not established. A walk crosses many codes, and the edge at the turn unit moves by about half a coarse step per unit against a fixed enable phase, so a step of a long walk can land in such a window at any rate.

## One coarse step on a falling edge

With doubled wire loads every step down to an odd code (13, 11, 9, 7, 5) left a high pulse of 39.88 to 40.21% at the leaf. In those frames the falling edge takes the whole coarse step (about 20.5 ps, 8.2% of the period) before the rising edge that opens its pulse. The steady high pulse at the leaf is 48.2 to 48.6% of the period at ss, so one coarse step leaves about 40%. With the corner's own wire loads the same steps gave 40.38 to 40.73%. At steps down to an even code the rising edge moves first and the narrowed pulse is a low pulse of about 44%. A step up widens a pulse in either order, so the upward walks kept 47.7%.

The parity follows the load boundary of the turn unit (doc/notes/handover-edge-alignment.md). No rule of the walk can avoid it, since a single coarse step is the smallest move the walk can make.

## Fix

Not built. The controller and the circuits were not changed. Both cases point to the turn unit's load timing. Loading the turn unit from its own edge would remove the late edge, as proposed for R31. Loading it so that a step down reaches the rising edge first would make the narrowed pulse a low pulse of about 44% (an estimate from the steps to even codes). Bringing the leaf duty nearer 50% would add margin to both.

Two more orders of the same steps were run at ss (doc/runs.rst, Override walk: two more orders of the steps). Fine first, so that coarse steps at fine 4, gave 36.74% with the same late rising edge. Each coarse step made as a handover, coarse down with fine up by the ratio, gave 36.24% and 39.90% with doubled wire loads, because the coarse part of the handover reaches one edge and the fine part the next (design review R15). The controller keeps the coarse-first order.
