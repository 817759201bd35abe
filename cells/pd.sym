v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
L 4 -40 -26 -34 -20 {}
L 4 -40 -14 -34 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ck dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=strobe dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -20 45 0 0 0.2 0.2 {}
T {@name} 10 -55 0 0 0.2 0.2 {}
T {d} -30 -6 0 0 0.15 0.15 {}
T {ck} -30 -26 0 0 0.15 0.15 {}
T {strobe} -35 14 0 0 0.15 0.15 {}
T {q} 28 -6 0 0 0.15 0.15 {}
