# Short outages and the rate check in lock

A loss of reference of 30 or 45 ns is shorter than the four housekeeping cycles that raise lor, or only just longer, so it leaves no window with a zero count. The window that holds it reads 15 to 23 counts low at 4.0 GHz, more than 4% below the rate latched at lock, and judged like any other window it would restart a good lock. A sample equal to the one before means no ckdiv edge for 10 ns, which no reference in the range can give, so a window with such a gap is not judged. A reference too slow for the counter gives a gap in every window, so three gapped windows in a row raise stuck, as a flickering lor does. Found by reading the rule of R28 against the short outages that the logic bench runs.

A rate right on a limit of the 96 to 164 window reads one side and the other in turn (95 and 96 at 2.39 GHz), which raised and cleared stuck every other window and restarted the search each time. stuck is now cleared only by a judged count inside 98 to 162.
