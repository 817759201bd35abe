v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=in}
C {opin.sym} 200 -200 0 0 {name=p2 lab=outa}
C {opin.sym} 200 -160 0 0 {name=p3 lab=outb}
C {iopin.sym} 400 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -160 0 0 {name=p5 lab=vss}
N 80 0 80 50 {lab=in}
N 80 50 80 100 {lab=in}
N 40 50 80 50 {lab=in}
N 120 30 120 50 {lab=inverted}
N 120 50 120 70 {lab=inverted}
N 120 50 160 50 {lab=inverted}
C {devices/pfet.sym} 100 0 2 1 {name=Np1 model=pmos_lvt nfin=11}
C {devices/nfet.sym} 100 100 0 0 {name=Nn1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 40 50 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 160 50 2 0 {name=l2 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 120 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 130 2 0 {name=l6 sig_type=std_logic lab=vss}
T {8n/11p fins, lvt: threshold 349 mV at tt.
8 fins or more to keep the receiver
pair matched. lvt because the cell
sits in the 200 ps minimum path.} 40 160 0 0 0.25 0.25 {}
N 380 0 380 50 {lab=inverted}
N 380 50 380 100 {lab=inverted}
N 340 50 380 50 {lab=inverted}
N 420 30 420 50 {lab=buffered}
N 420 50 420 70 {lab=buffered}
N 420 50 460 50 {lab=buffered}
C {devices/pfet.sym} 400 0 2 1 {name=Np2 model=pmos_lvt nfin=8}
C {devices/nfet.sym} 400 100 0 0 {name=Nn2 model=nmos_lvt nfin=6}
C {lab_pin.sym} 340 50 0 0 {name=l7 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 460 50 2 0 {name=l8 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 420 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 100 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 130 2 0 {name=l12 sig_type=std_logic lab=vss}
T {6n/8p: drives both branches} 340 160 0 0 0.25 0.25 {}
N 680 0 680 50 {lab=buffered}
N 680 50 680 100 {lab=buffered}
N 640 50 680 50 {lab=buffered}
N 720 30 720 50 {lab=branch_a}
N 720 50 720 70 {lab=branch_a}
N 720 50 760 50 {lab=branch_a}
C {devices/pfet.sym} 700 0 2 1 {name=Np3a model=pmos_lvt nfin=4}
C {devices/nfet.sym} 700 100 0 0 {name=Nn3a model=nmos_lvt nfin=4}
C {lab_pin.sym} 640 50 0 0 {name=l13 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 760 50 2 0 {name=l14 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 720 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 100 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 130 2 0 {name=l18 sig_type=std_logic lab=vss}
T {4n/4p: small, so a branch load
barely reaches the shared node} 640 160 0 0 0.25 0.25 {}
N 980 0 980 50 {lab=branch_a}
N 980 50 980 100 {lab=branch_a}
N 940 50 980 50 {lab=branch_a}
N 1020 30 1020 50 {lab=outa}
N 1020 50 1020 70 {lab=outa}
N 1020 50 1060 50 {lab=outa}
C {devices/pfet.sym} 1000 0 2 1 {name=Np4a model=pmos_lvt nfin=8}
C {devices/nfet.sym} 1000 100 0 0 {name=Nn4a model=nmos_lvt nfin=6}
C {lab_pin.sym} 940 50 0 0 {name=l19 sig_type=std_logic lab=branch_a}
C {lab_pin.sym} 1060 50 2 0 {name=l20 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1020 -30 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 100 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 130 2 0 {name=l24 sig_type=std_logic lab=vss}
T {6n/8p: div8 ck and ckin pins
(16 fins), rise and fall even} 940 160 0 0 0.25 0.25 {}
N 680 300 680 350 {lab=buffered}
N 680 350 680 400 {lab=buffered}
N 640 350 680 350 {lab=buffered}
N 720 330 720 350 {lab=branch_b}
N 720 350 720 370 {lab=branch_b}
N 720 350 760 350 {lab=branch_b}
C {devices/pfet.sym} 700 300 2 1 {name=Np3b model=pmos_lvt nfin=4}
C {devices/nfet.sym} 700 400 0 0 {name=Nn3b model=nmos_lvt nfin=4}
C {lab_pin.sym} 640 350 0 0 {name=l25 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 760 350 2 0 {name=l26 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 720 270 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 300 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 400 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 430 2 0 {name=l30 sig_type=std_logic lab=vss}
T {branch b: same sizes as
branch a, so outa and outb match} 640 460 0 0 0.25 0.25 {}
N 980 300 980 350 {lab=branch_b}
N 980 350 980 400 {lab=branch_b}
N 940 350 980 350 {lab=branch_b}
N 1020 330 1020 350 {lab=outb}
N 1020 350 1020 370 {lab=outb}
N 1020 350 1060 350 {lab=outb}
C {devices/pfet.sym} 1000 300 2 1 {name=Np4b model=pmos_lvt nfin=8}
C {devices/nfet.sym} 1000 400 0 0 {name=Nn4b model=nmos_lvt nfin=6}
C {lab_pin.sym} 940 350 0 0 {name=l31 sig_type=std_logic lab=branch_b}
C {lab_pin.sym} 1060 350 2 0 {name=l32 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1020 270 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 300 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 430 2 0 {name=l36 sig_type=std_logic lab=vss}
