block measurements: noise of the path stages, each a copy self-biased at its switching point
.include header.spice

vdd vdd 0 {vdd}
vbias bias 0 {vdd/2}

* a shunt on every node lets the operating point settle the fine line's floating unit capacitors, and moves
* no noise density by more than 0.05%
.option rshunt=1e12

* stage copies, their bias loops and the noise runs
.include stages.spice
.end
