v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 180 0 {lab=in}
N 180 -60 180 0 {lab=in}
N 180 0 180 60 {lab=in}
N 100 0 100 30 {lab=in}
N 220 -30 220 0 {lab=branch}
N 220 0 220 30 {lab=branch}
N 220 0 480 0 {lab=branch}
N 300 0 300 30 {lab=branch}
N 340 0 340 30 {lab=branch}
N 380 0 380 30 {lab=branch}
N 420 0 420 30 {lab=branch}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 820 -300 0 0 {name=p2 lab=leaf}
C {iopin.sym} 0 -200 2 0 {name=p3 lab=vdd}
C {iopin.sym} 0 200 2 0 {name=p4 lab=vss}
C {devices/cap.sym} 100 60 0 0 {name=Ctrunk value=\{4f*cspread\}}
C {lab_pin.sym} 100 90 0 0 {name=l1 lab=vss}
T {trunk wire from the driver} 40 120 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 -60 2 1 {name=Np model=pmos_slvt nfin=24}
C {devices/nfet.sym} 200 60 0 0 {name=Nn model=nmos_slvt nfin=24}
C {lab_pin.sym} 220 -90 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
T {24+24 fins slvt: 8 fF of branches and four leaf buffers, about 16 fF, fan-out 5.
slvt because an rvt 8+8 buffer made the tree 83 ps at ss. Leakage is 2 uA at ss.} 40 150 0 0 0.2 0.2 {}
C {devices/cap.sym} 300 60 0 0 {name=Cbranch1 value=\{2f*cspread\}}
C {devices/cap.sym} 340 60 0 0 {name=Cbranch2 value=\{2f*cspread\}}
C {devices/cap.sym} 380 60 0 0 {name=Cbranch3 value=\{2f*cspread\}}
C {devices/cap.sym} 420 60 0 0 {name=Cbranch4 value=\{2f*cspread\}}
C {lab_pin.sym} 300 90 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 340 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 90 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=l9 lab=vss}
T {four 2 fF branches, lumped} 290 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 0 0 1 {name=l10 lab=branch}
C {leafbuf.sym} 620 -300 0 0 {name=xleaf1}
C {leafbuf.sym} 620 -100 0 0 {name=xleaf2}
C {leafbuf.sym} 620 100 0 0 {name=xleaf3}
C {leafbuf.sym} 620 300 0 0 {name=xleaf4}
C {lab_pin.sym} 560 -300 0 0 {name=l11 lab=branch}
C {lab_pin.sym} 560 -100 0 0 {name=l12 lab=branch}
C {lab_pin.sym} 560 100 0 0 {name=l13 lab=branch}
C {lab_pin.sym} 560 300 0 0 {name=l14 lab=branch}
C {lab_pin.sym} 620 -340 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -140 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 260 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l22 lab=vss}
N 680 -300 820 -300 {lab=leaf}
N 760 -300 760 -270 {lab=leaf}
C {devices/cap.sym} 760 -240 0 0 {name=Cleaf1 value=\{8f*cspread\}}
C {lab_pin.sym} 760 -210 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 680 -100 0 1 {name=l24 lab=leaf2}
C {devices/cap.sym} 760 -70 0 0 {name=Cleaf2 value=\{8f*cspread\}}
C {lab_pin.sym} 760 -100 0 1 {name=l25 lab=leaf2}
C {lab_pin.sym} 760 -40 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 680 100 0 1 {name=l27 lab=leaf3}
C {devices/cap.sym} 760 130 0 0 {name=Cleaf3 value=\{8f*cspread\}}
C {lab_pin.sym} 760 100 0 1 {name=l28 lab=leaf3}
C {lab_pin.sym} 760 160 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 680 300 0 1 {name=l30 lab=leaf4}
C {devices/cap.sym} 760 330 0 0 {name=Cleaf4 value=\{8f*cspread\}}
C {lab_pin.sym} 760 300 0 1 {name=l31 lab=leaf4}
C {lab_pin.sym} 760 360 0 0 {name=l32 lab=vss}
T {8 fF leaf load on every buffer} 780 -230 0 0 0.2 0.2 {}
