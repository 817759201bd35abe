# Reset ratio and loss of lock at the first handover

Failure: in the logic bench scenarios ratio_4_slow at tt, ss and ss_w2, RATIO written as 4 and a drift of 0.02 ps a frame made the first handover land 7 to 9 fine codes off. The loop then walked back one code a decision, and the run of eight decisions in one direction raised lol and restarted the search.

Cause: the reset ratio of 4 was chosen no greater than the least ratio of the first circuits (about 4.8 at ss with doubled wire loads, design review R14). The present line's ratios are 10.5 to 12.9 in the measured tables, so a start in tracking with no RATIO write, or a write of 4, hands over with a ratio 6.5 to 9 codes short. At 0.1 ps a frame the drift shortens the walk back and the run stays under eight.

Fix: not changed. The search that follows measures the ratio, and the handovers after it land within two fine steps. A reset ratio nearer the least measured one (for example 8) would keep the walk under eight decisions; it waits until the ratios at the crossings have been read, since the reset value must stay under the least ratio anywhere.
