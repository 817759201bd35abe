# Duty margin at ss and a driver trim

The duty bench meets both rows at tt, ss and ff, with the least margin at ss (54.39% against 55% for the mean plus three sigma). With doubled wire loads at ss it reads 55.16%, 0.16 points over. No trim has been built, and the rows stand met on the corners' own wire loads.

## Contributions

The systematic part is the duty of the nominal run at each node of the chain, measured on a nominal run at ss with a 3 ps step (build/runs/duty_try_ss3, the deck of the bench before the shunt on every node, whose leaf duty equals the bench's nominal of 51.51%). Each figure is the steady duty at vdd/2 at the block's output, and the change is against its input.

| Node | Block | Duty (%) | Change (points) |
|---|---|---|---|
| rxin_ref | reference source | 49.00 | |
| ck_path | rx | 49.34 | +0.34 |
| gated | div8 gate | 49.46 | +0.12 |
| coarse_out | coarse | 50.75 | +1.29 |
| fine_out | fine | 51.60 | +0.85 |
| trunk | drv | 51.69 | +0.09 |
| leaf | tree | 51.51 | -0.19 |

The chain stretches the high time by 2.5 points at ss, mostly in the coarse and fine lines. The mismatch part at ss is a sigma of 1.12 points (1.28 with doubled wire loads) over the whole chain. It has not been split by block, because the single-block runs (`make dutyblocks CORNER=ss`) cost six times the bench and were not run. The fine line's inverters alone were measured at 1.79 points of three sigma (Recorded runs, Fine line, Adopted sizing), and the lattice alone at 2.1 (Recorded runs, Design-review runs, R9).

Note that the bench's reference reaches the receiver 1.0 point below 50% at ss, 0.6 at tt and 0.5 at ff, so the leaf figures are lower by about that much than they would be with a reference of exactly 50%. Adding the offsets, the upper figure at ss would be near 55.4% with such a reference. That is an estimate and was not simulated.

## Proposed change

The systematic stretch can be taken out in the driver, whose two inverters carry the edge after the line and set no code-dependent delay. The first inverter (Np1 and Nn1, 6 fins each) would get a weaker pull-down and a stronger pull-up, so that the leaf's rising edge is delayed against its falling edge by about 2.5 points of the period (6 ps at 4.0 GHz). The sizes must be found with the duty bench itself, and each new size would carry that reason beside it.

Expected effects, none of them simulated:

- Path rows: the path at maximum code moves by a few picoseconds against a limit of 1,800 ps (1,079 ps at ss), and the path at minimum code by the same amount against 200 ps (111.1 ps at ss).
- Span: unchanged to first order, since the driver adds the same delay at every code.
- Fine line: the driver's input is the fine line's load, so a change of its gate capacitance moves the fine step and the timing of the fine loads (sel4 ends 8.4 ps ahead of the next edge at ss with doubled wire loads). Keeping the sum of the two fin counts at 12 keeps that load nearly unchanged.
- Power: unchanged to first order for the same total fin count.

After the change the duty bench must be run at tt, ss and ff and the line bench at ss and ff (`make line CORNER=ss`), with every row still met.
