v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outa dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -6 0 0 0.2 0.2 {}
T {outa} 55 -26 0 1 0.2 0.2 {}
T {outb} 55 14 0 1 0.2 0.2 {}
T {vdd} 4 -38 0 0 0.2 0.2 {}
T {vss} 4 26 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} -30 46 0 0 0.2 0.2 {}
