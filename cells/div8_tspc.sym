v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ck dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ckb dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=qn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ck} -75 -26 0 0 0.2 0.2 {}
T {ckb} -75 14 0 0 0.2 0.2 {}
T {q} 75 -26 0 1 0.2 0.2 {}
T {qn} 75 14 0 1 0.2 0.2 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
T {vss} 4 46 0 0 0.2 0.2 {}
T {@symname} -70 -54 0 0 0.25 0.25 {}
T {@name} -80 86 0 0 0.2 0.2 {}
