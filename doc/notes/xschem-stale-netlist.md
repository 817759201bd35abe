# Stale netlist after an xschem error

Two detector devices placed at the same origin shorted their labels. xschem exited with code 10, the old netlist stayed in place, and one tuning run was made on it.

Fix: the devices were moved. The Makefile now stops when xschem fails or leaves an empty netlist, and the generated file is only replaced once the wire-load pass has succeeded.
