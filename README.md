# Itadel

Itadel is a zero-delay clock-deskew delay-locked loop for the clock tree of a system on chip, on the ASAP7 predictive FinFET kit at 0.7 V. It delays the reference so that a tree leaf rises exactly one reference period after the reference, which puts the leaf in phase with the reference at any rate from 2.5 to 4.0 GHz. The delay line is all-digital: a NAND-lattice coarse line of 48 units followed by a fine line of 31 switched FinFET gate loads. A binary search sets both codes, and bang-bang tracking with a majority filter holds them.

The search uses one sampler for everything. During the search the gate passes one reference pulse, one period wide, in every eight, and the detector samples the leaf at the next reference edge. The sample is high only when the path lies between zero and one period, so its sign is unique for any path under eight periods and the search cannot land on a harmonic. Tracking then runs on the ungated clock with the same detector and the same gate, so the searched code still holds. The search also measures the step ratio, one coarse step in fine steps, which each coarse handover uses and which the controller refines after every handover.

```
                      outa                                     c[5:0]     f[4:0]
 ref --Rs--> rx_ref ------+--> div8 (ck, ckin) --gated--> coarse ---> fine ---> drv ---> tree --+--> leaf
                   \      |      | ckdiv strobe upd           ^ upd      ^ upd                   |
                    \outb |      v          ^ search, load    |          |                       Rs
                     +--> pd.ck  pd.q ---> itadel_ctrl --------+----------+--> lock lol stuck lor |
                          pd.d <--outb-- rx_fb <-------------------------------------------------+
                                      clk_hk, rst_n, reg_rst_n, registers
```

The analog blocks are xschem leaf cells under cells/, joined in SPICE by spice/core.spice. The controller is rtl/itadel_ctrl.sv: binary search with step-ratio calibration, bang-bang tracking with a majority filter, stuck and loss-of-lock detection with restart, loss of reference and rate detection on a 100 MHz housekeeping clock, and a register block. doc/datasheet.rst holds the ports, the register map, the measured figures and what is not built yet.

## Results

The table is spec/table.md of the sign-off run of .ci/run on a clean clone of commit 4d5ba58 with an empty HOME (CI=true), whose last line was SIGNOFF OPEN, exit 0, in 55 minutes on 8 cores (pytest 465 passed). The benches counted 248.9 CPU minutes, 193.5 for the rows and 55.4 for the faults, over the sign-off's budget of 210, as signoff/pending says under ci-cost. Every analog figure is from the schematic with estimated wire loads. The line rows are from the line bench, the model rows from the loop model on blocks measured on transistors at each corner, the static error rows from the offset bench (receiver pair and detector over 20 mismatch seeds plus half the largest fine step), the duty rows from the duty bench (the whole chain at code (47,31) and 4.0 GHz over 10 mismatch seeds), the jitter row from .noise at the path's bias points and the delay sensitivity (an estimate with BSIM-CMG's default noise parameters), the analog power row from the analog core on transistors at its 4.0 GHz lock codes, the closed-loop rows from the loop bench (a settle on stand-ins fitted to the measured blocks with the controller in d_cosim, then the whole transistor deck over a step compared with the model), the controller rows from its Icarus benches, whose two listed misses are named in signoff/pending, and the routing, slack and controller power rows from the flow bench (the controller routed by the stock OpenROAD flow, timed at the kit's slow and fast libraries, and its power at the typical one under the activity of a gate-level run locked at 4.0 GHz). The power goal, analog plus controller, was 1.169 mW against 2 mW. All four planted faults were caught: the logic fault by the controller bench (7 failed checks), the fine-line fault (its load capacitors left at two fins) by the model bench, which found no lock at 2.5 GHz at any corner (2,561 cycles), the detector fault (a data-path inverter left at one fin) by the offset bench, at -19.14 ps at ss, and the layout fault (an iteration cap left on the detailed router) by the flow bench, with 46 routing violations. The two code-step rows, the narrowest pulse and the largest single-edge move beyond a handover's net change, are not measured in the sign-off, since the code-step bench is over its cost line. Its recorded runs on the keyed loads meet the edge row at each lock code at its own rate, and the pulse row in the search jumps and the handovers at the tt and ss lock codes (43.11 and 40.42%), with no figure at ff, where the run stopped (doc/runs.rst, Handovers keyed to one edge), as signoff/pending says under code_step_pulse and code_step_edge. The override walk is a code change under the pulse row too, and it missed the row: walking down from (14,20) to (4,4) at ss and 4.0 GHz its narrowest leaf pulse was 36.74% at best over three orders of the steps, on the line before the keyed loads (doc/runs.rst, Override walk: two more orders of the steps), and it has not been run again since (walk-step-down in signoff/pending). So the pulse row's status in the table below is written from those recorded runs in place of the sign-off's "not measured"; every other cell is the sign-off's. The 40-seed duty run on the 16-fin lattice missed the duty rows at ss that the sign-off's 10 seeds meet, listed in signoff/pending as duty-sigma. The ripple row has no bench yet. doc/runs.rst holds the recorded runs, and doc/datasheet.rst the crossings and the margins with doubled wire loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Line span, maximum less minimum code | at least 440 | 547.1 | ps | ff | 547.1 | 945.7 | met |
| Path delay at maximum code | at most 1800 | 1061 | ps | ss | 607.5 | 1061 | met |
| Path delay at minimum code | at most 200 | 115.5 | ps | ss | 60.42 | 115.5 | met |
| Fine range over the largest coarse step | at least 1 | 3.402 |  | tt | 3.402 | 3.496 | met |
| Lock flag from reset at 2.5 GHz, reference cycles | at most 640 | 497 | cycles | tt | 494 | 497 | met |
| Lock flag from reset at 4.0 GHz, reference cycles | at most 640 | 495 | cycles | tt | 494 | 495 | met |
| Relock from held codes after a 5 us loss of reference | at most 256 | 123 | cycles | tt | 123 | 123 | met |
| Lock flag from reset at 2.5 GHz, stretch | at most 400 | 497 | cycles | tt | 494 | 497 | missed (stretch) |
| Lock flag from reset at 4.0 GHz, stretch | at most 400 | 495 | cycles | tt | 494 | 495 | missed (stretch) |
| Relock after a step from 4.0 to 2.5 GHz, measured only | no limit | 620 | cycles | tt | 620 | 620 | measured (stretch) |
| Peak of the jitter transfer, measured only | no limit | 0.01539 | dB | tt | 0.01271 | 1.224 | measured (stretch) |
| Static phase error, mean plus three sigma | at most 8 | 3.118 | ps | ss | 1.377 | 3.118 | met |
| Static phase error, mean less three sigma | at least -8 | -3.85 | ps | ss | -3.85 | -2.083 | met |
| Narrowest output pulse across any code change at 4.0 GHz | at least 40 |  | % |  |  |  | missed by the override walk down at ss before the keyed loads (36.74%); not run since |
| Duty cycle at 4.0 GHz and maximum delay, mean plus three sigma | at most 55 | 54.85 | % | ss | 52.2 | 54.85 | met |
| Duty cycle at 4.0 GHz and maximum delay, mean less three sigma | at least 45 | 45.56 | % | ss | 45.56 | 48.08 | met |
| Random jitter added by the line, rms estimate | at most 2 | 0.3599 | ps | ss | 0.1567 | 0.3599 | met |
| Peak-to-peak error for 20 mV ripple at 50 MHz, locked at 2.5 GHz | at most 10 |  | ps |  |  |  | not measured (stretch) |
| Analog blocks at 4.0 GHz | at most 2 | 0.7343 | mW | tt | 0.7343 | 0.7343 | met |
| Controller at 500 MHz, flow power report | at most 2 | 0.4347 | mW | tt | 0.4347 | 0.4347 | met |
| Closed loop on transistors, settled phase error with lock held, typical | at least -10, at most 10 | -0.1589 | ps | tt | -0.1589 | -0.1589 | met |
| Closed loop on transistors, settled phase error with lock held | at least -10, at most 10 | -1.363 | ps | ss | -1.363 | -0.1589 | met |
| Model against transistors on the response to a phase step | at most 20 | 5.145 | % | ss | 1.92 | 5.145 | met |
| Failed checks in the controller bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Scenarios run by the controller bench | at least 8 | 85 |  | tt | 85 | 85 | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack, slow library, 5% derate | at least 0 | 0.3493 | ns | tt | 0.3493 | 0.3493 | met |
| Hold slack, slow library, 5% derate | at least 0 | 0.07527 | ns | tt | 0.07527 | 0.07527 | met |
| Setup slack, fast library, 5% derate | at least 0 | 0.906 | ns | tt | 0.906 | 0.906 | met |
| Hold slack, fast library, 5% derate | at least 0 | 0.02486 | ns | tt | 0.02486 | 0.02486 | met |
| Largest move of one leaf edge beyond a handover's net change, at each lock code at its own rate | at most 2 |  | fine steps |  |  |  | not measured |

## Tools

The project needs the tools of this machine's chip image on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), xschem, Icarus Verilog 13, the ASAP7 kit under PDK_ROOT (default /opt/pdk), and the stock OpenROAD flow for asap7 under FLOW_HOME (default /opt/orfs/flow) with its Yosys (read_slang built in) and OpenROAD. It also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on signoff/pending. Python packages (NumPy, SciPy, Matplotlib, pytest) are installed into .venv from PyPI by the Makefile.

## Use

Both commands set up what they need on a fresh machine, including the Python environment and, as root, the python3-venv package.

| Command | What it does |
|---|---|
| `make` | Netlists every cell with its wire load, builds the controller and its logic bench, and runs the loop bench at tt: the blocks measured, a settle on stand-ins fitted to them with the controller in d_cosim, and the transistor deck over a step compared with the loop model |
| `make test` | Runs the pytest tests, then `signoff run signoff/itadel.toml` whole |

The other targets are listed below, and those that take a corner read it from CORNER (tt, ss or ff). A sign-off bench is one that `signoff run` runs from signoff/itadel.toml, and its script is in benches/. A recorded study makes figures of doc/runs.rst and is not run in CI. Its script or deck is in studies/, except for the studies that run a sign-off bench with other options and those that run benches/loop_full.py, which the loop bench imports.

| Target | Kind | What it runs |
|---|---|---|
| `setup`, `netlists`, `rtl`, `pytest`, `signoff`, `clean` | build | The Python environment, the cell and core netlists, the controller and its logic bench, the pytest tests, `signoff run` whole, or removal of build/ |
| `line`, `model`, `loop`, `staticerror`, `jitter`, `duty`, `power` | sign-off bench | That bench alone (`staticerror` is the offset bench) |
| `flow` | sign-off bench | The controller through the OpenROAD flow with its routing, slack and power |
| `crossing`, `wire2` | sign-off bench | A bench under `signoff sim` at a crossing of the specification's ranges (BENCH=model CASE=ss_cold) or with doubled wire loads (BENCH=line) |
| `codesteprow` | sign-off bench, held out | The code-step bench of the rows code_step_pulse and code_step_edge (WIRESCALE=2 for doubled wire loads, RATES for the lock codes, CLOCK=4g0, own or both), held out of the sign-off for its cost of about 33 CPU minutes a corner |
| `loopfull`, `loopsearch`, `loopstep` | recorded study | The whole closed loop on transistors from two coarse codes off lock, from reset (GHZ=2.5 or 4.0), or after the loop bench's step (STEP=c,f,r) |
| `codestep`, `table` | recorded study | Code-step sweeps of the line, and the code-to-delay tables that the logic bench reads |
| `tracksearch` | recorded study | Tracking frames at a coarse code (COARSE, FINE), then a restart to the search start code, with the first search frame's path and fine register |
| `fineload`, `finestep`, `finemargin` | recorded study | Fine line loads and step, and the loop model with the fine step scaled down |
| `offset`, `search`, `swaps`, `lockstep` | recorded study | The offset vernier, the search sample against a swept path, stand-ins swapped to transistors one at a time, and a short run started in lock |
| `branchload` | recorded study | The receiver's path branch delay with div8, with its dummy load and with wire alone |
| `dutyblocks`, `dutynominal`, `duty40` | recorded study | The duty bench with mismatch on one block at a time, with the nominal run, or over 40 seeds |
| `jitter-kicks`, `jitter-plot`, `layout-plot` | recorded study | The charge-kick check of the jitter estimate, the phase noise plot, and doc/plots/controller_layout.png from a `make flow` run |

CI is .ci/run, which installs the system packages, calls `make test` and prints signoff/pending. The logic bench keeps a check that fails on the design as it stands in the bench, lists it in tb/known_misses.txt and signoff/pending, and prints it as a listed miss apart from failed_checks.

## Layout

| Folder | Holds |
|---|---|
| cells | xschem leaf cells and symbols, one block a file, with the project's FinFET, resistor and capacitor symbols in cells/devices |
| spice | The analog core above the leaves, and the behavioural stand-ins used to close the loop block by block |
| rtl, tb | Controller SystemVerilog, its logic bench, reset test and d_cosim wrapper |
| benches | The bench scripts that signoff runs, with the decks and modules they use |
| studies | Scripts and decks of the recorded studies, which may import from benches |
| itadel | Python package: netlist wire load, deck runner, measurement, the block measurements, the loop model and the stand-ins fitted to a measured table |
| flow | The OpenROAD flow's script, configuration, constraints and timing and power report for the controller |
| signoff | Sign-off configuration, the copied limits and the pending list |
| tests | pytest tests, with tests/cases, tests/fixtures and the planted faults in tests/faults |
| doc | Datasheet, design review, recorded runs, design notes and plots |
