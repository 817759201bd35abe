# Learned ratio biased by the drift

Failure: with the learning that skips the first decision after a handover (design review R33), the drift scenario of the ff table at 4.0 GHz landed one handover 2.27 ps off against two fine steps (2.01 ps), and after RATIO was written as 4 the second handovers at ff and ss_w2 landed 2.22 to 3.92 ps off. The drift there is 0.1 ps a frame, about 0.3 fine code a decision at ff. The learning of the time failed the same drift case with the same draw of noise, so the skip did not cause it.

Cause: the controller learns the ratio from the midpoint of the first two reversals after a handover against the code it went to. The drift moves the target on while the loop settles, so the midpoint, taken three to ten decisions after the handover, lies later along the drift by that many decisions times the drift. For an up-handover the learned ratio comes out low by that amount, and the next handover of that parity lands short by it.

Fix: the controller counts the decisions the fine code took to climb the last eight codes to each handover code (from 15 to 23 upwards, from 16 to 8 downwards), which gives the drift as eight codes over that count. From the handover on, an accumulator adds eight each decision and takes away the count whenever it reaches it, so its number of carries is the drift over the decisions since the handover, and the learned ratio is corrected by it. A span of four codes was tried first and gave a noisy rate (a learned 13 against about 11 at ff); eight codes gave the results below. Without drift the count saturates at 63 and the correction is zero.

Result (tb/README.md, Results): the worst drift handover at ff fell from 2.27 to 1.34 ps, and every later handover after a RATIO write landed within two fine steps at 0.02 and 0.1 ps a frame but one, which is the calibration under drift of doc/notes/calibration-drift.md.
