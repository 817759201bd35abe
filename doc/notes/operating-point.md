# Operating point fails on latch-heavy decks

The operating point did not converge for div8 at ff and -40 C, for two div8 instances at tt, and for the whole analog core at tt (gmin and source stepping both failed, after some 4 minutes for the core). Each cell alone converges with its inputs tied.

Fix: such decks start their transient from power-up with uic and ignore the first frame, in which the divider starts itself and the outputs rise once. Measures begin one frame, or a quarter period, into the run.
