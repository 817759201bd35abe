v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
B 5 -82.5 7.5 -77.5 12.5 {name=fin dir=in}
L 4 -80 10 -60 10 {}
T {fin} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=rout dir=out}
L 4 -80 30 -60 30 {}
T {rout} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=hgt dir=in}
L 4 -80 50 -60 50 {}
T {hgt} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=hgto dir=in}
L 4 -80 70 -60 70 {}
T {hgto} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=heq dir=in}
L 4 -80 90 -60 90 {}
T {heq} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=le dir=in}
L 4 -80 110 -60 110 {}
T {le} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=lo dir=in}
L 4 -80 130 -60 130 {}
T {lo} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=tok dir=in}
L 4 -80 150 -60 150 {}
T {tok} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=srch dir=in}
B 5 -82.5 187.5 -77.5 192.5 {name=prev dir=in}
L 4 -80 170 -60 170 {}
T {srch} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
T {prev} -55 184 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=fout dir=out}
L 4 60 10 80 10 {}
T {fout} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=rin dir=in}
B 5 77.5 87.5 82.5 92.5 {name=to_code dir=out}
L 4 60 30 80 30 {}
T {rin} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
L 4 60 50 80 50 {}
T {vdd} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
L 4 60 70 80 70 {}
T {vss} 55 64 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
T {to_code} 55 84 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=srchb dir=in}
L 4 60 110 80 110 {}
T {srchb} 55 104 0 1 0.2 0.2 {}
T {@symname} -30 215 0 0 0.25 0.25 {}
T {@name} -30 -30 0 0 0.25 0.25 {}
