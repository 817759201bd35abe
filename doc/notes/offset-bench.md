# Offset bench

The offset bench (benches/static_error.py, sign-off bench `offset`) gives the static phase error as the decision offset of the receiver pair and detector over 20 fixed seeds, widened on both sides by the line's error over dither. Each seed is a copy of the core's sampling front end with the loads it has in spice/core.spice, in a deck of its own (benches/static_error_pair.sp).

| Net | Driven by | Loaded by |
|---|---|---|
| rxin_ref | leaf buffer copy, 200 ohm and 2 fF | rx_ref |
| ck_path | rx_ref branch a | div8 ck and ckin (the real cell, in tracking with load high) |
| gated, ckdiv, strobe_div, upd | div8 | a 16-fin NAND input (first coarse unit) and three 4-fin inverters |
| ck_det | rx_ref branch b | detector ck |
| rxin_fb | drv, tree and the leaf's 200 ohm and 2 fF | rx_fb |
| fb_path | rx_fb branch a | rxload, the copy of div8's ck and ckin input devices that the core places there |
| fb_det | rx_fb branch b | detector d |
| q | detector | a 4-fin inverter |

The detector's strobe is held high, so that q follows every sample. rx_ref, rx_fb and the detector are flattened and given their own threshold draws (itadel.mismatch, streams 1, 2 and 3 of the seed, the same as the recorded offset runs). Every local net carries its wire load.

The two path branches are loaded alike, ck_path by div8 and fb_path by rxload, as in spice/core.spice. The branches share the receiver's buffered node, so a difference in their loads would be part of the offset that the bench measures, and the pair file must follow any change to the core's branch loads.

## Measurement

A feedback source whose period is longer than the reference's by a step walks the feedback edge through the reference edge, one step a cycle. The decision of each cycle is read from the sense amplifier's sample three quarters of a period after the reference edge and from q a quarter period after the next edge, which must agree. The skew is measured at the receiver inputs, feedback less reference, so the offset is positive when the feedback edge must be late for the decision to turn. The offset is the midpoint between the last high and the first low decision, and the number of samples off that single step is printed as the misfit.

| Run | Copy | Window | Step | Cycles |
|---|---|---|---|---|
| calibrate | nominal | equal periods | none | 4 |
| centre | nominal | ±16 ps round zero | 1 ps | 34 |
| seedN (20 runs) | seed N | ±2 ps round the nominal offset, moved by a fraction of a step | 0.5 ps | 10 |
| seedN_M | seed N, if its turn is outside | moved M times by 3.5 ps | 0.5 ps | 10 |
| fine | fine line, driver and tree | codes 0 to 31 | one code a pulse | 34 pulses |

Two warm-up cycles precede every window. The early end of each window lies on the high side for every seed, so a warm-up effect would show as a misfit. A seed whose turn lies outside its window is run again with the window moved towards the turn by its span less one step, at most four times, and then the bench fails. The seeds of the design need no move at any corner, but a detector fault spreads them further (Recorded runs, Offset bench over 20 seeds), and without the moves the bench would stop without a figure.

Each seed's window is moved by the fractional part of N times the golden ratio, less one half, times the step. Each offset is then rounded to its own grid, and the rounding error is spread evenly over ±0.25 ps independently of the offset. The mean stays unbiased, and the variance grows by the step squared over 12 (0.021 ps²), which raises a sigma of 0.4 ps by 6%. This errs on the side of a wider spread. A 0.25 ps step would halve the error at nearly twice the cost.

The line term is half the largest step of the fine line, from the block measurements' fine-line deck (itadel.blocks) run at the same corner, because the loop dithers between two adjacent fine codes. The loop normally dithers near the middle of the fine range, where the steps are smaller than the largest, so this errs on the side of a larger error. The figures are:

| Figure | Value |
|---|---|
| offset_mean_ps | mean of the 20 offsets |
| offset_sigma_ps | their standard deviation |
| dither_error_ps | half of largest_fine_step_ps |
| static_error_hi_ps | mean plus three sigma plus dither_error_ps |
| static_error_lo_ps | mean less three sigma less dither_error_ps |

## Cost

The first version placed all 20 seeded copies in one deck on one time axis, each copy with its own feedback source. At tt the bench had used 1,176 CPU seconds, about 1,120 of them in the seeds deck, which was still running when sign-off stopped the bench at its 20-minute time-out (eight cores shared with five other runs, run folder overwritten since). That is more than 4.6 CPU seconds a copy and a cycle. The copies' edges fall at slightly different times, from their mismatch and their moved windows, which most likely forces the shared time step to follow each of them. With one deck a seed, a seed costs 20 to 23 CPU seconds (1.7 to 1.9 s a cycle) on the same loaded machine, and a single nominal copy took 1.4 s a cycle with the machine lightly loaded (load average 1.2).

A copy holds about 375 devices, 247 of them in div8. The 20 seeds need 20 times 12 cycles including warm-up and the supply ramp, so the seeds alone cost 6.8 to 7.8 CPU minutes on the loaded machine and the whole bench 8.6 to 10.3. It cannot reach 4 CPU minutes a corner without fewer seeds, a coarser step or a copy without the real div8, and none of these was taken. The bench's figures and CPU times are in Recorded runs, Offset bench over 20 seeds.
