jitter bench: short-circuit noise current of path stages held at the bias points of their edges
.include header.spice

vdd vdd 0 {vdd}

* a 1 Tohm shunt on every node spares the operating point its source stepping
.option rshunt=1e12

* stage copies, their held inputs and outputs, and the noise runs
.include copies.spice
.end
