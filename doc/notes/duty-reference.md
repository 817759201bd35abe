# Duty bench reference below 50%

The duty bench drives the reference through a copy of the leaf buffer and 200 ohm with 2 fF into the reference receiver. Its source was a pulse of 20 ps edges whose low time was half a period less one edge, which is 50% at the source. The leaf buffer copy and the RC do not pass that duty through unchanged, because the buffer's rising and falling delays differ and the receiver's input loads the RC. The reference reached the receiver input (rxin_ref) at 49.42% at tt, 49.00% at ss and 49.53% at ff, and every leaf figure carried that offset.

Fix: the bench now sets the source's pulse width in each of its own runs. Before the core runs it simulates the source, the leaf buffer copy, Rs, Cs and a receiver with the wire loads of the core, at the same corner, settings and maximum step, and moves the width by the duty error, then along the secant of the last two runs, until the steady duty at rxin_ref is within 0.02 points of 50%. These runs take under a second. Every run of the core then reads the reference at rxin_ref and fails the bench if it is more than 0.1 point from 50%.

| Corner | Width (ps) | Reference at rxin_ref, furthest seed (%) |
|---|---|---|
| tt | 106.5 | 49.99 |
| ss | 107.5 | 49.99 |
| ff | 106.2 | 49.99 |

The pulse width is the source's low time, which the leaf buffer copy inverts into the high time of the reference. It was 105 ps before.

With the reference at 50% the nominal leaf duty at ss rose from 51.51% to 52.60%, so the upper figure at ss no longer met duty_high. The driver trim that followed is described in the note on the duty margin.
