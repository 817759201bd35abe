block measurements: noise of the path stages, each a copy self-biased at its switching point
.include header.spice

vdd vdd 0 {vdd}
vbias bias 0 {vdd/2}

* stage copies, their bias loops and the noise runs
.include stages.spice
.end
