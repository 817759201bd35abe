# Whole core fails to start from a stepped supply

With uic and a supply stepped to full value at time zero, the whole core at ff stopped 55 ps into the run with a time step too small, whatever drove the reference. The coarse line's 2,630 devices include select latches that start undecided.

Fix: the line and loop decks ramp the supply from zero over 100 ps, and the first upd, with the line input low, loads every unit.
