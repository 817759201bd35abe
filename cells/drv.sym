v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 30 0 {}
L 4 -20 30 30 0 {}
L 4 -40 0 -20 0 {}
L 4 30 0 50 0 {}
L 4 0 -40 0 -18 {}
L 4 0 18 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -15 -5 0 0 0.15 0.15 {}
T {@name} 10 -35 0 0 0.2 0.2 {}
T {in} -38 -14 0 0 0.15 0.15 {}
T {out} 32 -14 0 0 0.15 0.15 {}
