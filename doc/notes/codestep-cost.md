# Code-step row's bench over its CPU line

Failure: the code-step row's bench (benches/codestep_signoff.py) runs the whole core on transistors for 14 frames of eight reference cycles in two runs, about 28.5 ns at tt. On the trimmed driver it took 927, 982 and 1,199 CPU s at tt, ss and ff with one to six other simulations on the eight cores, and 1,456 to 2,189 s in its first runs with about five. The same deck costs up to 1.8 times more on a loaded machine (the duty bench at ff took 724 CPU s with one to five other runs and 1,289 s with four to six), and a CI run starts every bench at once, so the bench would stay over its 20-minute line at ff in CI. Since it hands over on both sides of each lock code it runs 22 frames, about 44.5 ns at tt, and took 1,975, 1,896 and 2,503 CPU s at tt, ss and ff with a load average of 4 to 12 (doc/runs.rst, Code-step row with both parities), so it is now over the line at every corner.

Cause: the deck runs at its maximum step most of the time (86% of the steps of the search run at tt), and ff needs a 1.5 ps step where tt and ss take 2 ps (ff-time-step.md). The cost is the frame count times the step count of a frame.

Attempts, each recorded in doc/runs.rst (Code-step bench: shorter steps):

1. Fewer frames. The 14 frames are the shortest sequence found that covers the four search jumps of R17 and the up- and down-handovers at both lock codes (22 with both parities, four frames for each pair of neighbouring coarse codes); the tracking run's down-handover needs one frame at fine 8 after the up-handover, and the search run needs six codes for its four jumps.
2. Larger steps with other integration and solver settings. At tt, 3 and 4 ps with trap had stopped with a singular matrix or a time step too small. With rshunt=1e10, with gear, with gmin=1e-10, with rshunt=1e8, and with pivtol=1e-20 and pivrel=1e-6, 3 and 4 ps at tt and 2 and 3 ps at ff each stopped within 9.2 ns, on a singular matrix at an internal node of a coarse or fine device or a time step too small at the reference or a receiver node.
3. More Newton iterations a time point with a node shunt (itl4=40 and rshunt=1e9). At tt a 3 ps step ran through: 687 CPU s against 927 s at 2 ps, min_pulse_pct 48.78 against 48.75%, but with the coarse step at the 2.5 GHz lock 0.7% larger and that lock code one lower (20 against 21). At ff the same settings stopped at 1.8, 2, 2.5 and 3 ps.

Status: not fixed. The costliest corner, ff, cannot take a larger step, so the bench stays out of the sign-off and code_step_pulse stays in signoff/pending with its recorded figures; on the keyed loads the search jumps and the handovers at the tt and ss lock codes meet the row and ff has no figure (doc/runs.rst, Handovers keyed to one edge), and the override walk down at ss missed it before the keyed loads (doc/runs.rst, Override walk: two more orders of the steps; walk-step-down in signoff/pending). The cost falls with a cheaper simulation of the whole core, which is not found.
