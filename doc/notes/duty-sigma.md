# Duty rows over 40 seeds

Failure: the duty bench over seeds 1 to 40 at ss (``make duty40 CORNER=ss``, commit 43d92e6) gave a sigma of 1.686 points against 1.137 for the sign-off's seeds 1 to 10, so mean plus and less three sigma were 55.28% and 45.16%, both outside 45 to 55%. With doubled wire loads they were 56.44% and 44.54% (doc/runs.rst, Duty bench over 40 seeds). Seeds 1 to 10 are the narrowest ten of the 40, and every other set of ten misses duty_high at ss.

Cause: mismatch in the chain at code (47,31), mostly in the coarse line's 97 stages, is larger than the ten sign-off seeds showed. The single-block runs had pointed the same way (design review R40).

Fix: not made. More seeds cannot meet the rows, since the 18 that fit the bench's 20-minute line also miss (44.80% and 55.35% at ss). The chain needs less mismatch, mostly in the coarse line, and the sign-off bench then takes 20 seeds at ss within its line. Until then the sign-off keeps its 10 seeds and the miss stands in signoff/pending as duty-sigma.
