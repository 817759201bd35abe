# Behavioural divider merged two pulses in tracking

The behavioural div8 ORed its hold flip-flop into the gate in both modes, so in tracking the gated clock stayed high from one rising edge to the next once a frame, and one feedback edge a frame was missing. The transistor div8 gates the hold with search. Found when the loop bench on stand-ins with the launch at cycle 6 (build/runs/behloop/run) measured seven feedback edges a frame. The stand-in now ANDs the hold with the registered search, and the same run gives eight edges a frame, lock at 39.9 ns and a lock error of 0.73 ps. The swap runs of the first loop (doc/runs.rst, rows with div8 as a stand-in) were made with the old stand-in.
