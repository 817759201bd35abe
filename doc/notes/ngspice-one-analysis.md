# A batch deck with .dc and .tran ran one analysis only

A receiver bench held a .dc sweep for the switching threshold and a .tran for the delays. ngspice ran one analysis, and the measures of the other disappeared without a "failed" line.

Fix: the threshold is measured inside the transient from a slow triangle on a separate instance, which agrees with a separate .dc run within 0.5 mV. Every bench keeps to one analysis, and every measure that a script uses is looked up by name, so a missing one fails the run.
