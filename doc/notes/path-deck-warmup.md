# Path deck short of a pulse with doubled wire loads

Failure: the model and loop benches at ss with doubled wire loads stopped in the block deck of the path with "7 pulses left the gate for 8 codes" (build/runs/wire2_model_ss_fail1 and wire2_loop_ss_fail1, commit 18cb4ba). The reference receiver's output rose at 394.5, 755.0 and 1,115.6 ps, and the div8 gate passed nothing before the third rise, so the first measured code had no pulse.

Cause: the gate's mode flip-flops power up unset, and with doubled wire loads at ss they take two reference pulses to open (design review C16). The deck ran one warm-up pulse.

Fix: two warm-up pulses (WARMUP in itadel/blocks.py, commit 2abbd63), about 0.36 ns more of each path deck. The model and loop benches then met their rows at ss with doubled wire loads, and the model bench at tt and ff and the power bench at tt read the CI figures again (doc/runs.rst, Doubled wire loads after the second warm-up pulse).
