# Detector offset, stuck latch and mismatch

The first detector had a two-stage input buffer on d. Its sampling offset was +11.7 ps at tt, because the StrongARM latch decides several picoseconds after its clock edge while d went straight to the input pair. Two inverters were added to the d path and sized so that d arrives exactly as the latch samples. The offset is now -0.03 ps at tt, +0.11 ps at ss and -0.20 ps at ff (studies/pd_offset.sp).

With full-swing complementary inputs the latch stuck part-way (0.30 V and 0.55 V) whenever d switched during the decision: once d turned off the early side's input device, neither side could discharge. Two series 1-fin bleed devices on each side keep a discharge path, so the latch always completes, and the hysteresis fell below 0.02 ps.

The first sizing gave a mismatch spread of 0.67 ps one sigma over 10 seeds, 2.0 ps at three sigma against 2 ps. Single-device shifts showed the 4-fin latch n devices and the bleed at 0.23 ps each. The latch n devices were doubled to 8 fins, the bleeds stacked two in series and the input buffers enlarged from 4 to 6 fins. The spread is now 0.27 ps one sigma over 20 seeds at tt.
