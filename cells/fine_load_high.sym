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
L 4 -80 -20 -60 -20 {}
T {line} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {sel} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {selb} -55 14 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=line dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=selb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=park dir=in}
L 4 -80 40 -60 40 {}
T {park} -55 34 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.2 0.2 {}
