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
L 4 -100 -60 -80 -60 {}
T {in} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {f0} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {f1} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {f2} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {f3} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {f4} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {upd} -75 54 0 0 0.2 0.2 {}
L 4 100 -60 80 -60 {}
T {out} 75 -66 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=f0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=f1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=f2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=f3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=f4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=upd dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=tok dir=in}
L 4 80 -20 100 -20 {}
T {tok} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=par dir=in}
L 4 80 0 100 0 {}
T {par} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
