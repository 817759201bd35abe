# Controller benches

The controller `itadel_ctrl` (rtl/itadel_ctrl.sv) is verified by a self-checking bench that closes the loop around a behavioural path, by a reset test, and by a short ngspice deck that runs it inside d_cosim. The benches need Icarus Verilog 13 and, for the deck, ngspice 45 with its Icarus bridge (ivlng).

## Logic bench

`python3 tb/run_logic.py` compiles tb/ctrl_tb.sv and tb/ctrl_reset_tb.sv with `iverilog -g2012`, runs both, and prints three figures. Images and full logs are written to build/runs/rtl/logic (or the folder given with `--run`). The script exits with 1 when a compile or a run fails or a figure line is missing. Failed checks do not change the exit code, because they are reported as a figure.

| Figure | Meaning | Pass |
|---|---|---|
| failed_checks | Checks that failed in ctrl_tb | 0 |
| scenarios_run | Scenarios completed in ctrl_tb | 8 or more |
| reset_unknown_bits | Output bits read as x or z in ctrl_reset_tb | 0 |

The path delay is `base + min(coarse, 47) * coarse_step + fine * fine_step`. The reference is a clock of period T, and clk_div rises on every eighth reference edge. The detector decision is taken at edge 6 of each frame with the codes present at that time and is presented on pd_q at edge 7, so the controller reads it at the next clk_div edge. In search the sample is high when the path modulo 8T lies below T, which is the rule of the one-in-eight gated pulse. In tracking it is high when the leaf rose less than half a period before the reference edge. Gaussian jitter of 0.3 ps rms is added to the path in the lock and drift scenarios.

| Path table | Base (ps) | Coarse step (ps) | Fine step (ps) |
|---|---|---|---|
| tt | 120 | 14 | 1.2 |
| ss | 170 | 22 | 1.8 |
| ff | 95 | 10 | 0.85 |

| Scenario | Stimulus | Checks |
|---|---|---|
| lock_2g5, lock_4g0 | Reset, then search and lock at 400 ps and 250 ps with each path table | Lock within 640 reference cycles of reset release, one search and no restart, error within 1.5 fine steps plus 1 ps over 30 frames |
| drift | Lock at 2.5 GHz (tt), then the base moves by +45 ps and back at 0.01 ps per reference cycle | Error within 2 fine steps plus 1 ps, lock held, at least two handovers in each direction, no restart |
| sweep_range_1p5, sweep_range_2p0 | Fine range 1.5 and 2.0 coarse steps, target moved across one coarse interval in 50 steps, reset before each | No restart, lock within 640 cycles, settled error within 1.5 fine steps |
| near_minimum | 4.0 GHz (ss) with the path at code 0 just under one period, so the coarse search ends at 0 | No restart, lock, error within 1.5 fine steps |
| too_fast | 10 GHz, the path at code 0 exceeds one period | Repeated restarts, each from coarse 0 and fine 0, no lock |
| too_slow | 1 GHz, the path at full code is under one period | Repeated restarts, each from coarse 47 and fine 31, no lock |
| preset_track | Second instance built with PRESET_TRACK=1, coarse 20, fine 16, target at coarse 18 and fine 7 | Preset codes and search low after reset, lock, error within 1.5 fine steps |
| reset_in_track | Reset asserted between clock edges while locked | Reset codes at once, relock within 640 cycles |

Monitors on the main instance run through every scenario. They count code changes away from a clk_div rising edge, coarse codes above 47, tracking steps other than one fine step or a handover by STEP_RATIO, code updates less than three frames apart, and lock rising during a search. The status outputs lol, lor, stuck and reg_rdata must read zero. Each of these is one more check at the end of the run.

The reset test counts every output bit of a searching and a preset instance at both clk_div edges, starting two clk_div cycles after each reset release. It covers a release before clk_div starts, a short pulse between clock edges and a reset held across clock edges. pd_q is random and never unknown.

## Co-simulation in ngspice

tb/cosim_ctrl.v wraps the controller with PRESET_TRACK=1 for transistor runs that start in tracking. Its ports are flattened by d_cosim into one input and one output vector, in declaration order and with the most significant bit of each bus first.

| Vector | Position | Signal |
|---|---|---|
| input | 0 | clk_div |
| input | 1 | rst_n |
| input | 2 | pd_q |
| output | 0 to 5 | coarse[5] to coarse[0] |
| output | 6 to 10 | fine[4] to fine[0] |
| output | 11 | search |
| output | 12 | lock |

The preset codes are parameters of the image and are set when it is built. The image must sit in the folder where ngspice runs, because `sim_args` is resolved from there.

```
iverilog -g2012 -s cosim_ctrl -P cosim_ctrl.PRESET_COARSE=20 -P cosim_ctrl.PRESET_FINE=16 \
    -o RUN_FOLDER/cosim_ctrl.vvp tb/cosim_ctrl.v rtl/itadel_ctrl.sv
```

The instance and its model in a deck:

```
actrl [clk_div_d rst_n_d pd_q_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d lock_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["cosim_ctrl.vvp"] delay=1e-12
```

The inputs come through an adc_bridge with `rise_delay=1e-12 fall_delay=1e-12` and a threshold of vdd/2, and the outputs leave through a dac_bridge with `t_rise=10e-12 t_fall=10e-12`. XSPICE bridges and d_cosim default to 1 ns delays, which would move every code change by a nanosecond. The adc_bridge also adds up to one time step of jitter to clk_div.

d_cosim passes no output until its first input event, so the codes read 0 until then. The deck must therefore drive rst_n high at time zero and pull it low a few picoseconds later. The preset codes are then present within about 30 ps. The housekeeping clock is tied low inside the wrapper, which is harmless while the housekeeping side holds only its reset synchroniser.

`sh tb/cosim_smoke.sh` builds the image with coarse 20 and fine 26 (PRESET_COARSE and PRESET_FINE override them), runs tb/cosim_smoke.sp in build/runs/rtl/smoke and prints its measures. The deck clocks the controller at 500 MHz for 100 ns with pd_q high for 50 ns, then low, then toggling. Fine must climb to 31, hand over to coarse 21 and fine 19, walk back down, and lock must rise.
