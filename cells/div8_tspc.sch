v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=ckb}
C {opin.sym} -300 -140 0 0 {name=p3 lab=q}
C {opin.sym} -300 -110 0 0 {name=p4 lab=qn}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
T {2 fins: toggles at 4 GHz at ss
with ripple into the next stage} 0 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 40 120 2 1 {name=Np1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 60 150 2 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 120 0 0 {name=l2 sig_type=std_logic lab=qn}
C {lab_pin.sym} 60 90 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 120 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 240 120 2 1 {name=Np2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 260 150 2 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 120 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 90 2 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 260 120 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 440 120 0 0 {name=Nn1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 460 90 2 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 120 0 0 {name=l10 sig_type=std_logic lab=qn}
C {lab_pin.sym} 460 150 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 120 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 40 270 2 1 {name=Np3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 60 300 2 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 270 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 240 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 270 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 240 270 0 0 {name=Nn2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 260 240 2 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 270 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 300 2 0 {name=l19 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 260 270 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 440 270 0 0 {name=Nn3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 460 240 2 0 {name=l21 sig_type=std_logic lab=foot2}
C {lab_pin.sym} 420 270 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 460 300 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 270 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 40 420 2 1 {name=Np4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 60 450 2 0 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 420 0 0 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 60 390 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 420 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 240 420 0 0 {name=Nn4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 260 390 2 0 {name=l29 sig_type=std_logic lab=qn}
C {lab_pin.sym} 220 420 0 0 {name=l30 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 450 2 0 {name=l31 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 260 420 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 440 420 0 0 {name=Nn5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 460 390 2 0 {name=l33 sig_type=std_logic lab=foot3}
C {lab_pin.sym} 420 420 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 460 450 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 420 2 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: drives the next stage clock and the decode} 0 570 0 0 0.25 0.25 {}
C {devices/pfet.sym} 40 670 2 1 {name=Npout model=pmos_rvt nfin=2}
C {lab_pin.sym} 60 700 2 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 670 0 0 {name=l38 sig_type=std_logic lab=qn}
C {lab_pin.sym} 60 640 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 670 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 240 670 0 0 {name=Nnout model=nmos_rvt nfin=2}
C {lab_pin.sym} 260 640 2 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 670 0 0 {name=l42 sig_type=std_logic lab=qn}
C {lab_pin.sym} 260 700 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 670 2 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin keepers: hold x low while ck is high,
clocked so they never fight the first stage} 700 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 740 120 2 1 {name=Np6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 760 150 2 0 {name=l45 sig_type=std_logic lab=xbar}
C {lab_pin.sym} 720 120 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 90 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 120 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 940 120 0 0 {name=Nn6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 90 2 0 {name=l49 sig_type=std_logic lab=xbar}
C {lab_pin.sym} 920 120 0 0 {name=l50 sig_type=std_logic lab=x}
C {lab_pin.sym} 960 150 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 120 2 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 740 270 0 0 {name=Nn7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 240 2 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 270 0 0 {name=l54 sig_type=std_logic lab=xbar}
C {lab_pin.sym} 760 300 2 0 {name=l55 sig_type=std_logic lab=xkeep}
C {lab_pin.sym} 760 270 2 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 940 270 0 0 {name=Nn8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 240 2 0 {name=l57 sig_type=std_logic lab=xkeep}
C {lab_pin.sym} 920 270 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 960 300 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 270 2 0 {name=l60 sig_type=std_logic lab=vss}
T {1 fin stacks: hold y while ck is high,
weak against n2 and n3 during evaluation} 700 420 0 0 0.25 0.25 {}
C {devices/pfet.sym} 740 540 2 1 {name=Np7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 760 570 2 0 {name=l61 sig_type=std_logic lab=ykeep_p}
C {lab_pin.sym} 720 540 0 0 {name=l62 sig_type=std_logic lab=qn}
C {lab_pin.sym} 760 510 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 540 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 940 540 2 1 {name=Np8 model=pmos_rvt nfin=1}
C {lab_pin.sym} 960 570 2 0 {name=l65 sig_type=std_logic lab=y}
C {lab_pin.sym} 920 540 0 0 {name=l66 sig_type=std_logic lab=qn}
C {lab_pin.sym} 960 510 2 0 {name=l67 sig_type=std_logic lab=ykeep_p}
C {lab_pin.sym} 960 540 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 740 690 0 0 {name=Nn9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 660 2 0 {name=l69 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 690 0 0 {name=l70 sig_type=std_logic lab=qn}
C {lab_pin.sym} 760 720 2 0 {name=l71 sig_type=std_logic lab=ykeep_n}
C {lab_pin.sym} 760 690 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 940 690 0 0 {name=Nn10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 660 2 0 {name=l73 sig_type=std_logic lab=ykeep_n}
C {lab_pin.sym} 920 690 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 960 720 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 690 2 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin clocked feedback: holds qn while ck is low} 700 840 0 0 0.25 0.25 {}
C {devices/pfet.sym} 740 940 2 1 {name=Np9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 760 970 2 0 {name=l77 sig_type=std_logic lab=qkeep_p}
C {lab_pin.sym} 720 940 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 910 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 940 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 940 940 2 1 {name=Np10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 960 970 2 0 {name=l81 sig_type=std_logic lab=qn}
C {lab_pin.sym} 920 940 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 960 910 2 0 {name=l83 sig_type=std_logic lab=qkeep_p}
C {lab_pin.sym} 960 940 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 740 1090 0 0 {name=Nn11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 1060 2 0 {name=l85 sig_type=std_logic lab=qn}
C {lab_pin.sym} 720 1090 0 0 {name=l86 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 760 1120 2 0 {name=l87 sig_type=std_logic lab=qkeep_n}
C {lab_pin.sym} 760 1090 2 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 940 1090 0 0 {name=Nn12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 960 1060 2 0 {name=l89 sig_type=std_logic lab=qkeep_n}
C {lab_pin.sym} 920 1090 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 1120 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1090 2 0 {name=l92 sig_type=std_logic lab=vss}
