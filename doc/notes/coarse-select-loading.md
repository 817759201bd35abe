# Coarse unit left half-switched

The first odd-unit select latches opened only while the unit's forward input was high. In an eight-unit trial with a running clock a unit then kept both its forward and turn selects on until the next upd, so the duty stayed one coarse step (15 ps) off for a whole frame. Odd units now load freely while their forward input is low, and a select that is to rise is always loadable, which also removes a power-up state, found by reading the circuit, in which both latches of an odd unit could block each other.
