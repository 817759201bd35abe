# Stale selects past the turn

After the select logic was resized, the search jump from coarse 11 to 47 at ss with doubled wire loads still failed (studies/select_settle.py, run folder settle_ss_w2_sized). Unit 11's turn select stayed high through the frame, so the gated pulse turned at unit 11 and the frame measured 408.6 ps, the path of code 11. Every other jump of the set (47 to 0, 0 to 32, 32 to 6, 6 to 32, 32 to 1, 1 to 2) loaded every select at least 256 ps before the pulse came.

An even unit loads only while its forward input is low. Past the turn that input sits high, so the even units there keep whatever select they last held (here from power-up, in a search from a longer trial code). A stale forward select on an even unit past the turn holds the next odd unit's forward input low, so that odd unit completes its own change at once. The return node that unit 11 waits for (rin low before its turn select may fall) then depends on the whole return chain down to the new turn at unit 47, which settles only after about as long as the path difference between the two codes, several hundred picoseconds. The turn enable closes with upd, 250 ps after it opened, and unit 11 was left half switched.

The even unit's enable is now also open, whatever its forward input, when the code turns the line before it (the previous odd unit's decoded forward select, to_code, is low). Such a unit is off the path. The first odd unit at or past the turn holds its turn select, which keeps its return output high whatever comes back from further down, so loading the unit cannot send a pulse. Every unit past the turn then holds a clean turn state, and a lengthening jump settles in parallel as the 1 to 2 jump does. In tracking with steps of one code this rule only reloads values a unit already holds.
