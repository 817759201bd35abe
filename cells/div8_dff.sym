v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 100 -40 80 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ckb dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {d} -75 -46 0 0 0.2 0.2 {}
T {ck} -75 -6 0 0 0.2 0.2 {}
T {ckb} -75 34 0 0 0.2 0.2 {}
T {q} 75 -46 0 1 0.2 0.2 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
T {vss} 4 66 0 0 0.2 0.2 {}
T {@symname} -70 -74 0 0 0.25 0.25 {}
T {@name} -80 106 0 0 0.2 0.2 {}
