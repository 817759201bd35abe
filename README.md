# Itadel

Itadel is a zero-delay clock-deskew delay-locked loop for the clock tree of a system on chip, on the ASAP7 predictive FinFET kit at 0.7 V. It delays the reference so that a tree leaf rises exactly one reference period after the reference, which puts the leaf in phase with the reference at any rate from 2.5 to 4.0 GHz. The delay line is all-digital: a NAND-lattice coarse line of 48 units followed by a fine line of 31 switched FinFET gate loads. A binary search sets both codes, and bang-bang tracking with a majority filter holds them.

The search uses one sampler for everything. During the search the gate passes one reference pulse, one period wide, in every eight, and the detector samples the leaf at the next reference edge. The sample is high only when the path lies between zero and one period, so its sign is unique for any path under eight periods and the search cannot land on a harmonic. Tracking then runs on the ungated clock with the same detector and the same gate, so the searched code still holds.

```
                      outa                                  c[5:0]     f[4:0]
 ref --Rs--> rx_ref ------+--> div8 (ck, ckin) --gated--> coarse ---> fine ---> drv ---> tree --+--> leaf
                   \      |      | ckdiv strobe upd         ^ upd      ^ upd                   |
                    \outb |      v                          |          |                       Rs
                     +--> pd.ck  pd.q ---> itadel_ctrl -----+----------+--> lock               |
                          pd.d <--outb-- rx_fb <--------------------------------------------------+
```

The analog blocks are xschem leaf cells under cells/, joined in SPICE by spice/core.spice. The controller is rtl/itadel_ctrl.sv. doc/datasheet.rst holds the ports, the measured figures and what is not built yet.

## Results

RESULTS_TABLE

## Tools

The project needs the tools of this machine's chip image on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), xschem, Icarus Verilog 13, and the ASAP7 kit under PDK_ROOT (default /opt/pdk). It also needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on signoff/pending. Python packages (NumPy, SciPy, Matplotlib, pytest) are installed into .venv from PyPI by the Makefile.

## Use

Both commands set up what they need on a fresh machine, including the Python environment and, as root, the python3-venv package.

| Command | What it does |
|---|---|
| `make` | Netlists every cell with its wire load, builds the controller and its logic bench, runs the closed loop on transistors at tt with the controller in d_cosim, and draws doc/plots/lock_tt.png |
| `make test` | Runs the pytest tests, then `signoff run signoff/itadel.toml` whole |

Other targets: `make line CORNER=ss` runs the line bench at one corner, `make netlists` and `make rtl` build only those parts. CI is .ci/run, which installs the system packages, calls `make test` and prints signoff/pending.

## Layout

| Folder | Holds |
|---|---|
| cells | xschem leaf cells and symbols, one block a file, with the project's FinFET, resistor and capacitor symbols in cells/devices |
| spice | The analog core above the leaves, and the behavioural stand-ins used to close the loop block by block |
| rtl, tb | Controller SystemVerilog, its logic bench, reset test and d_cosim wrapper |
| benches | ngspice decks and the bench scripts that signoff runs |
| itadel | Python package: netlist wire load, deck runner, measurement, fitting of the stand-ins |
| signoff | Sign-off configuration, the copied limits and the pending list |
| tests | pytest tests, with tests/cases and tests/fixtures |
| doc | Datasheet, design review, recorded runs, design notes and plots |
