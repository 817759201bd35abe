# Loop bench step: the divider's phase before the run

The transistor step of the loop bench ran to the model's latest latency over every divider phase, one frame
longer than the run it actually made, because div8 has no reset and its first frame after the release was
only known afterwards.

A short deck now finds that frame first (benches/divider_start.sp). Two versions failed.

- The receiver and div8 alone, with search held low and load high, found the first frame one period early
  (1.1205 against 1.3713 ns at ff). The controller holds search high until its fourth register write at
  0.45 ns, and that delays the divider. The deck now carries the controller in d_cosim with the whole deck's
  resets and clk_hk.
- At the whole deck's 1.5 ps step at ff the small deck stopped with a time step too small on the reference
  source. It runs at 1 ps, about 21 CPU s.

The bench refuses a whole-deck run whose first frame lies more than a quarter period from the small deck's.
