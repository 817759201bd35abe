# Fine register load after a restart from tracking

The fine register loads once in every token window, either through `armed` or through `search_load`. `armed` is the tracking path of handover-one-edge.md and is unchanged. `search_load` is blocked by `tracked`, a set-reset latch that is set while `armed` or par is high during the window and is cleared by pendb outside it. The window runs from the rise of chain2 (tok delayed by two inverters) to the fall of ud (tok delayed by ten), and pendb = not (chain2 or ud). `search_load` is high from the fall of chain2 to the rise of udb when `tracked` is low. The register therefore loads in search whenever it did not arm in that window, whatever passed the fine line while upd was high.

`tracked` takes the place of `seen`, which was set when out was high at any time while upd was high. The set gate and the upd inverter were removed, and two chain inverters and the par input of the set gate were added, so the cell has as many devices as before (154 besides the 31 load units). The upd port is kept and is left unconnected inside the cell.

## Why the window follows tok

In search par is low and tok follows upd by 4.5 to 9.0 ps, so keying the window to tok moves little there. With par high in tracking, tok is upd retimed on the next falling edge of ck and comes half a period after upd. The rise of cx that arms the register can then come after upd has fallen (at ss and lock code 5, `armed` rose 4 to 9 ps after the fall of upd). A window keyed to upd would let `search_load` open before `tracked` is set, and with cx low it would open the register in the middle of the half period in which the next edge enters the fine line. Keyed to tok, the arming rise of cx always lies inside the window.

pendb and `search_load` take tok from chain2 rather than from tok itself. With tok on those gates directly (seven fins of gate) the rise of tok came 0.9 ps later at ss from coarse 36, and tok times every keyed load in the lattice as well. Two inverters were added after chain6 so that the search load stays seven stages wide (62 ps at ss). The search load therefore opens about 30 ps later than in the earlier cell, which took it from the fall of upd, and load still closed 26 ps or more before the gated rise of the first search pulse.

## Tracking loads

In tracking cx rises once a period and tok is high for one period, so exactly one rise of cx falls within tok. The sample latch holds tok high from that rise and `armed` rises a latch delay later. `armed` then stays high until the next rise of cx, one period later, and `tracked` was set 17 to 37 ps after `armed` in the runs. While `armed` is high, load opens on every fall of cx anyway, so a `search_load` pulse that started before `tracked` settled would change nothing on load. In the tracking frames with par low `tracked` was set 35 ps or more before `search_load` could have opened, and with par high it is set as the window opens (below).

This does not cover the first tracking frame after a search frame. The line is idle at its start, and on a long path the first tracking edge can reach the fine output only after tok has fallen. At ss from coarse 47 (par high) the first rise at the fine output came at 1377.7 ps into that frame and the first fall, which is the first rise of cx, at 1504.7 ps, against tok from 1138.8 to 1395.1 ps. No rise of cx fell within tok, and before par was added to the set gate `search_load` opened the register at 1457.8 ps with cx low, while the falling edge was in the fine line. The code of that frame was that of the search frame before it, so nothing changed. With par in the set gate `tracked` is set as the window opens whenever par is high, and such a frame loads through `armed` alone. par is high only in tracking, so search is not affected. With par low (an even changing unit) the same frame can still open `search_load` on the first tracking edges. The earlier cell could do the same from the fall of upd. No run has met this case, since every even code that was run armed the register in its first tracking frame.

Beyond the keyed bound (a path longer than about a period plus d - g) the arming rise of cx can meet tok at one of its edges, and `armed` may stay low in tracking. `search_load` then starts just after that rise, while cx is high and load is held closed. The register can open only on the next fall of cx, which is the time at which a tracking load opens, or not at all if udb rises first. With `seen` the register kept its old code in such a frame. No run has met this case.

## The failing case

Times are taken from the ckdiv rise that starts the first search frame, at 4.0 GHz, on the present cell. par is low in that frame, so cx is the fine output.

| Event | ss from coarse 36 (ps) | tt from (47,31) (ps) |
|---|---|---|
| last tracking rise at the fine output | 928.0 | 941.2 |
| upd rises | 1013.6 | 1009.3 |
| tok rises | 1021.9 | 1015.1 |
| last tracking fall at the fine output | 1053.0 | 1065.9 |
| tok falls | 1271.8 | 1264.1 |
| `search_load` rises | 1311.1 | 1290.3 |
| load rises | 1337.3 | 1308.6 |
| load falls | 1432.4 | 1372.9 |
| gated rise of the first search pulse | 1458.7 | 1471.0 |

The last rise at the fine output comes before tok, so the sample latch closes with tok low and `armed` stays low. The fall opens the sample latch again and it follows tok, but the arm latch is closed while cx is low and no later edge comes. In the earlier cell `seen` was set by that fall, which came after upd had risen, and it blocked `search_load`, so no load opened in the frame and the register kept 11 at ss and 31 at tt. In the present cell `tracked` stays low because `armed` never rose, and `search_load` opens after the fall of tok with the line idle. The register holds 16 at the gated rise.

When the last tracking rise at the fine output comes after tok has risen, that rise arms the register, `tracked` is set and the load opens through `armed` after the last fall, as in the earlier cell.

## Runs

make tracksearch held the search start code 16 at the first launch in every case that was run, including ss from coarse 36 and tt from (47,31), and the fine block deck moved by 0.01 ps at ss. The figures and the cases that were not run are in doc/runs.rst (Search load blocked by the tracked latch).
