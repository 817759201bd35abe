# Stand-in settle stopped on its time step at ff

The loop bench at ff stopped in the first fitting run of its stand-in settle, on the merged block
measurements and the trimmed driver: ngspice reported a time step too small at 6.057 ns on the reference
source's branch, with trap and a 0.5 ps maximum step. The run is behavioural apart from the source and
the receivers, and one of the stand-ins' event times fell on the source's breakpoint at 6.0625 ns.

The same deck, copied out of the CI run's folder, stopped the same way with gear and without KLU, and ran
through with a maximum step of 0.4, 0.25 or 1 ps. The stand-in runs therefore start at 0.5 ps and are made
once more at 0.4 ps when, and only when, the log shows a time step too small. Any other failure still
ends the bench, and so does a second stop.
