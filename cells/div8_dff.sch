v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ckb}
C {opin.sym} -300 -110 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
T {1 fin master: light load on ckp and ckn,
settles well inside a period at ss} 0 0 0 0 0.25 0.25 {}
C {devices/nfet.sym} 40 120 0 0 {name=Nn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 60 90 2 0 {name=l1 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 120 0 0 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 150 2 0 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 60 120 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 240 120 2 1 {name=Np1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 260 150 2 0 {name=l5 sig_type=std_logic lab=master}
C {lab_pin.sym} 220 120 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 90 2 0 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 260 120 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 40 270 2 1 {name=Np2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 60 300 2 0 {name=l9 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 20 270 0 0 {name=l10 sig_type=std_logic lab=master}
C {lab_pin.sym} 60 240 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 270 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 240 270 0 0 {name=Nn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 260 240 2 0 {name=l13 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 220 270 0 0 {name=l14 sig_type=std_logic lab=master}
C {lab_pin.sym} 260 300 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 270 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 40 420 2 1 {name=Np3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 60 450 2 0 {name=l17 sig_type=std_logic lab=mkeep_p}
C {lab_pin.sym} 20 420 0 0 {name=l18 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 60 390 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 420 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 240 420 2 1 {name=Np4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 260 450 2 0 {name=l21 sig_type=std_logic lab=master}
C {lab_pin.sym} 220 420 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 260 390 2 0 {name=l23 sig_type=std_logic lab=mkeep_p}
C {lab_pin.sym} 260 420 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 40 570 0 0 {name=Nn3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 60 540 2 0 {name=l25 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 570 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 600 2 0 {name=l27 sig_type=std_logic lab=mkeep_n}
C {lab_pin.sym} 60 570 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 240 570 0 0 {name=Nn4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 260 540 2 0 {name=l29 sig_type=std_logic lab=mkeep_n}
C {lab_pin.sym} 220 570 0 0 {name=l30 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 260 600 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 570 2 0 {name=l32 sig_type=std_logic lab=vss}
T {2 fin slave output drives a gate or a buffer} 500 0 0 0 0.25 0.25 {}
C {devices/nfet.sym} 540 100 0 0 {name=Nn5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 560 70 2 0 {name=l33 sig_type=std_logic lab=slave}
C {lab_pin.sym} 520 100 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 560 130 2 0 {name=l35 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 560 100 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 740 100 2 1 {name=Np5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 760 130 2 0 {name=l37 sig_type=std_logic lab=slave}
C {lab_pin.sym} 720 100 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 760 70 2 0 {name=l39 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 760 100 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 540 250 2 1 {name=Np6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 560 280 2 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 250 0 0 {name=l42 sig_type=std_logic lab=slave}
C {lab_pin.sym} 560 220 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 250 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 740 250 0 0 {name=Nn6 model=nmos_rvt nfin=2}
C {lab_pin.sym} 760 220 2 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 250 0 0 {name=l46 sig_type=std_logic lab=slave}
C {lab_pin.sym} 760 280 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 250 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 540 400 2 1 {name=Np7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 560 430 2 0 {name=l49 sig_type=std_logic lab=skeep_p}
C {lab_pin.sym} 520 400 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 560 370 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 400 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 740 400 2 1 {name=Np8 model=pmos_rvt nfin=1}
C {lab_pin.sym} 760 430 2 0 {name=l53 sig_type=std_logic lab=slave}
C {lab_pin.sym} 720 400 0 0 {name=l54 sig_type=std_logic lab=ck}
C {lab_pin.sym} 760 370 2 0 {name=l55 sig_type=std_logic lab=skeep_p}
C {lab_pin.sym} 760 400 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 540 550 0 0 {name=Nn7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 560 520 2 0 {name=l57 sig_type=std_logic lab=slave}
C {lab_pin.sym} 520 550 0 0 {name=l58 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 560 580 2 0 {name=l59 sig_type=std_logic lab=skeep_n}
C {lab_pin.sym} 560 550 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 740 550 0 0 {name=Nn8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 520 2 0 {name=l61 sig_type=std_logic lab=skeep_n}
C {lab_pin.sym} 720 550 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 760 580 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 550 2 0 {name=l64 sig_type=std_logic lab=vss}
