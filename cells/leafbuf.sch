v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 0 180 0 {lab=in}
N 180 -60 180 0 {lab=in}
N 180 0 180 60 {lab=in}
N 220 -30 220 0 {lab=out}
N 220 0 220 30 {lab=out}
N 220 0 320 0 {lab=out}
C {ipin.sym} 100 0 0 0 {name=p1 lab=in}
C {opin.sym} 320 0 0 0 {name=p2 lab=out}
C {iopin.sym} 100 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} 100 160 2 0 {name=p4 lab=vss}
C {devices/pfet.sym} 200 -60 2 1 {name=Np model=pmos_slvt nfin=16}
C {devices/nfet.sym} 200 60 0 0 {name=Nn model=nmos_slvt nfin=16}
C {lab_pin.sym} 220 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l4 lab=vss}
T {16+16 fins slvt: drives the 8 fF leaf and the 2 fF feedback branch at fan-out 5 to 6.
Equal fins give rise and fall delays within 1 ps over the tree.} 100 220 0 0 0.2 0.2 {}
