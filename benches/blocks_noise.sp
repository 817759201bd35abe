block measurements: noise of the path stages, each a copy self-biased at its switching point
.include header.spice

vdd vdd 0 {vdd}

* a 1 Tohm shunt on every node spares the operating point its source stepping and moves no noise density
* by more than 0.05%
.option rshunt=1e12

* stage copies, their bias loops and the noise runs
.include stages.spice
.end
