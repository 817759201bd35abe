v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ck dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {ck} -35 -6 0 0 0.2 0.2 {}
T {vdd} 4 -28 0 0 0.2 0.2 {}
T {vss} 4 18 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
