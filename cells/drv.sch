v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -100 180 100 {lab=in}
N 100 0 180 0 {lab=in}
N 220 -70 220 70 {lab=mid}
N 220 0 350 0 {lab=mid}
N 350 0 480 0 {lab=mid}
N 480 -100 480 100 {lab=mid}
N 520 -70 520 70 {lab=out}
N 520 0 620 0 {lab=out}
C {ipin.sym} 100 0 0 0 {name=p1 lab=in}
C {opin.sym} 620 0 0 0 {name=p2 lab=out}
C {iopin.sym} 100 -220 0 1 {name=p3 lab=vdd}
C {iopin.sym} 100 220 0 1 {name=p4 lab=vss}
C {devices/pfet.sym} 200 -100 2 1 {name=Np1 model=pmos_rvt nfin=6}
C {devices/nfet.sym} 200 100 0 0 {name=Nn1 model=nmos_rvt nfin=5}
C {devices/pfet.sym} 500 -100 2 1 {name=Np2 model=pmos_rvt nfin=16}
C {devices/nfet.sym} 500 100 0 0 {name=Nn2 model=nmos_rvt nfin=16}
C {lab_pin.sym} 350 0 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=vss}
T {6 p and 5 n fins: the slower fall at mid delays
the leaf's rising edge and takes out the duty
stretch of the chain. With the 32-fin lattice the
nominal leaf at ss was 49.40% with 7+5, 50.54%
with 7+6 and 50.39% with 6+5, against a mismatch
sigma of about 1.55 points; 11 fins keep the fine
line's load near the 12 of before} 60 160 0 0 0.2 0.2 {}
T {16 fins each: fan-out about 3 into the tree
trunk (4 fF and an 8+8 inverter), and 5 mV
threshold sigma keeps the rise-fall skew
under 1.5 ps (3 sigma, ss)} 400 160 0 0 0.2 0.2 {}
