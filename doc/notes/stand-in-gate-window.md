# Extra pulse from the behavioural gate

The first behavioural div8 opened its search window on the rising edge of cycle 4, while the clock was still high, and passed a runt of about 110 ps before the real gated pulse. The window is now opened and closed on falling edges, so it spans edge 5 and never a high phase. The transistor div8 does the same with a falling-edge enable flip-flop.
