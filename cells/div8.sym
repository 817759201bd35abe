v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 120 -60 100 -60 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 120 60 100 60 {}
L 4 -120 90 -100 90 {}
L 4 120 90 100 90 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ck dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ckin dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=search dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=load dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=gated dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ckdiv dir=out}
B 5 117.5 17.5 122.5 22.5 {name=strobe dir=out}
B 5 117.5 57.5 122.5 62.5 {name=upd dir=out}
B 5 -122.5 87.5 -117.5 92.5 {name=par dir=in}
B 5 117.5 87.5 122.5 92.5 {name=tok dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ck} -95 -66 0 0 0.2 0.2 {}
T {ckin} -95 -26 0 0 0.2 0.2 {}
T {search} -95 14 0 0 0.2 0.2 {}
T {load} -95 54 0 0 0.2 0.2 {}
T {par} -95 84 0 0 0.2 0.2 {}
T {tok} 95 84 0 1 0.2 0.2 {}
T {gated} 95 -66 0 1 0.2 0.2 {}
T {ckdiv} 95 -26 0 1 0.2 0.2 {}
T {strobe} 95 14 0 1 0.2 0.2 {}
T {upd} 95 54 0 1 0.2 0.2 {}
T {vdd} 4 -98 0 0 0.2 0.2 {}
T {vss} 4 86 0 0 0.2 0.2 {}
T {@symname} -90 -94 0 0 0.25 0.25 {}
T {@name} -100 126 0 0 0.2 0.2 {}
