v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=f0}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=f1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=f2}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=f3}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=f4}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=upd}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vss}
C {devices/nfet.sym} 0 -600 0 0 {name=Nline1n model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 -700 0 0 {name=Nline1p model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 -730 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -670 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -700 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 150 -600 0 0 {name=Nline2n model=nmos_rvt nfin=4}
C {lab_pin.sym} 170 -630 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 130 -600 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 170 -570 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 -700 0 0 {name=Nline2p model=pmos_rvt nfin=3}
C {lab_pin.sym} 170 -730 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 130 -700 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 170 -670 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 -700 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {3+3 fins for about 1.2 ps a unit at tt, with near equal fixed loads on mid and out} 0 -780 0 0 0.2 0.2 {}
T {4-fin nfet in the second stage keeps the rising and falling ranges within 6% at every corner, where 3 fins left the falling range 11% long at ss} 0 -760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 400 -700 0 0 {name=Nupdp model=pmos_rvt nfin=1}
C {lab_pin.sym} 420 -730 0 0 {name=l17 sig_type=std_logic lab=updb}
C {lab_pin.sym} 380 -700 0 0 {name=l18 sig_type=std_logic lab=upd}
C {lab_pin.sym} 420 -670 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -700 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 400 -600 0 0 {name=Nupdn model=nmos_rvt nfin=1}
C {lab_pin.sym} 420 -630 0 0 {name=l21 sig_type=std_logic lab=updb}
C {lab_pin.sym} 380 -600 0 0 {name=l22 sig_type=std_logic lab=upd}
C {lab_pin.sym} 420 -570 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 550 -800 0 0 {name=Nenable1p model=pmos_rvt nfin=6}
C {lab_pin.sym} 570 -830 0 0 {name=l25 sig_type=std_logic lab=enable_stack1}
C {lab_pin.sym} 530 -800 0 0 {name=l26 sig_type=std_logic lab=updb}
C {lab_pin.sym} 570 -770 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -800 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 550 -700 0 0 {name=Nenable2p model=pmos_rvt nfin=6}
C {lab_pin.sym} 570 -730 0 0 {name=l29 sig_type=std_logic lab=enable_stack2}
C {lab_pin.sym} 530 -700 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 570 -670 0 0 {name=l31 sig_type=std_logic lab=enable_stack1}
C {lab_pin.sym} 570 -700 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 550 -600 0 0 {name=Nenable3p model=pmos_rvt nfin=6}
C {lab_pin.sym} 570 -630 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 530 -600 0 0 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 570 -570 0 0 {name=l35 sig_type=std_logic lab=enable_stack2}
C {lab_pin.sym} 570 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 700 -500 0 0 {name=Nenable1n model=nmos_rvt nfin=1}
C {lab_pin.sym} 720 -530 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 -500 0 0 {name=l38 sig_type=std_logic lab=updb}
C {lab_pin.sym} 720 -470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -500 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 850 -500 0 0 {name=Nenable2n model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 -530 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 830 -500 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 870 -470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -500 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1000 -500 0 0 {name=Nenable3n model=nmos_rvt nfin=3}
C {lab_pin.sym} 1020 -530 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 -500 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 -470 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -500 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1150 -600 0 0 {name=Nenablebn model=nmos_rvt nfin=3}
C {lab_pin.sym} 1170 -630 0 0 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1130 -600 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1170 -570 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1150 -700 0 0 {name=Nenablebp model=pmos_rvt nfin=3}
C {lab_pin.sym} 1170 -730 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1130 -700 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1170 -670 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 -700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {en is high only while upd is high and both in and out are low} 400 -900 0 0 0.2 0.2 {}
T {in reaches en through one gate and upd through two, so a window cut short by a rising edge closes within one gate delay} 400 -880 0 0 0.2 0.2 {}
T {6-fin stack with out next to en, because the fall of out usually opens the window and en drives every pass gate} 400 -860 0 0 0.2 0.2 {}
T {3-fin pull-down on in for a fast close, 3-fin enb inverter} 400 -840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 -300 0 0 {name=Npass0n model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 -330 0 0 {name=l57 sig_type=std_logic lab=store0}
C {lab_pin.sym} -20 -300 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -270 0 0 {name=l59 sig_type=std_logic lab=f0}
C {lab_pin.sym} 20 -300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 -300 0 0 {name=Npass0p model=pmos_rvt nfin=1}
C {lab_pin.sym} 170 -330 0 0 {name=l61 sig_type=std_logic lab=store0}
C {lab_pin.sym} 130 -300 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 -270 0 0 {name=l63 sig_type=std_logic lab=f0}
C {lab_pin.sym} 170 -300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 300 -300 0 0 {name=Nstore0n model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 -330 0 0 {name=l65 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 280 -300 0 0 {name=l66 sig_type=std_logic lab=store0}
C {lab_pin.sym} 320 -270 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 300 -400 0 0 {name=Nstore0p model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 -430 0 0 {name=l69 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 280 -400 0 0 {name=l70 sig_type=std_logic lab=store0}
C {lab_pin.sym} 320 -370 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 450 -300 0 0 {name=Nsel0n model=nmos_rvt nfin=1}
C {lab_pin.sym} 470 -330 0 0 {name=l73 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 430 -300 0 0 {name=l74 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 470 -270 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 450 -400 0 0 {name=Nsel0p model=pmos_rvt nfin=1}
C {lab_pin.sym} 470 -430 0 0 {name=l77 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 430 -400 0 0 {name=l78 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 470 -370 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 -400 0 0 {name=Nkeep0ap model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 -430 0 0 {name=l81 sig_type=std_logic lab=keep_p0}
C {lab_pin.sym} 580 -400 0 0 {name=l82 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 620 -370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 750 -400 0 0 {name=Nkeep0bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 770 -430 0 0 {name=l85 sig_type=std_logic lab=store0}
C {lab_pin.sym} 730 -400 0 0 {name=l86 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 -370 0 0 {name=l87 sig_type=std_logic lab=keep_p0}
C {lab_pin.sym} 770 -400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 750 -300 0 0 {name=Nkeep0bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 770 -330 0 0 {name=l89 sig_type=std_logic lab=store0}
C {lab_pin.sym} 730 -300 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 770 -270 0 0 {name=l91 sig_type=std_logic lab=keep_n0}
C {lab_pin.sym} 770 -300 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 -300 0 0 {name=Nkeep0an model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -330 0 0 {name=l93 sig_type=std_logic lab=keep_n0}
C {lab_pin.sym} 580 -300 0 0 {name=l94 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 620 -270 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 -50 0 0 {name=Npass1n model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 -80 0 0 {name=l97 sig_type=std_logic lab=store1}
C {lab_pin.sym} -20 -50 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -20 0 0 {name=l99 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 -50 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 -50 0 0 {name=Npass1p model=pmos_rvt nfin=1}
C {lab_pin.sym} 170 -80 0 0 {name=l101 sig_type=std_logic lab=store1}
C {lab_pin.sym} 130 -50 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 -20 0 0 {name=l103 sig_type=std_logic lab=f1}
C {lab_pin.sym} 170 -50 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 300 -50 0 0 {name=Nstore1n model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 -80 0 0 {name=l105 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 280 -50 0 0 {name=l106 sig_type=std_logic lab=store1}
C {lab_pin.sym} 320 -20 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -50 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 300 -150 0 0 {name=Nstore1p model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 -180 0 0 {name=l109 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 280 -150 0 0 {name=l110 sig_type=std_logic lab=store1}
C {lab_pin.sym} 320 -120 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -150 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 450 -50 0 0 {name=Nsel1n model=nmos_rvt nfin=1}
C {lab_pin.sym} 470 -80 0 0 {name=l113 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 430 -50 0 0 {name=l114 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 470 -20 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -50 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 450 -150 0 0 {name=Nsel1p model=pmos_rvt nfin=1}
C {lab_pin.sym} 470 -180 0 0 {name=l117 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 430 -150 0 0 {name=l118 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 470 -120 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -150 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 -150 0 0 {name=Nkeep1ap model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 -180 0 0 {name=l121 sig_type=std_logic lab=keep_p1}
C {lab_pin.sym} 580 -150 0 0 {name=l122 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 620 -120 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -150 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 750 -150 0 0 {name=Nkeep1bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 770 -180 0 0 {name=l125 sig_type=std_logic lab=store1}
C {lab_pin.sym} 730 -150 0 0 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 -120 0 0 {name=l127 sig_type=std_logic lab=keep_p1}
C {lab_pin.sym} 770 -150 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 750 -50 0 0 {name=Nkeep1bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 770 -80 0 0 {name=l129 sig_type=std_logic lab=store1}
C {lab_pin.sym} 730 -50 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 770 -20 0 0 {name=l131 sig_type=std_logic lab=keep_n1}
C {lab_pin.sym} 770 -50 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 -50 0 0 {name=Nkeep1an model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -80 0 0 {name=l133 sig_type=std_logic lab=keep_n1}
C {lab_pin.sym} 580 -50 0 0 {name=l134 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 620 -20 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -50 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 200 0 0 {name=Npass2n model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l137 sig_type=std_logic lab=store2}
C {lab_pin.sym} -20 200 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l139 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 200 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 200 0 0 {name=Npass2p model=pmos_rvt nfin=1}
C {lab_pin.sym} 170 170 0 0 {name=l141 sig_type=std_logic lab=store2}
C {lab_pin.sym} 130 200 0 0 {name=l142 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 230 0 0 {name=l143 sig_type=std_logic lab=f2}
C {lab_pin.sym} 170 200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 300 200 0 0 {name=Nstore2n model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 170 0 0 {name=l145 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 280 200 0 0 {name=l146 sig_type=std_logic lab=store2}
C {lab_pin.sym} 320 230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 300 100 0 0 {name=Nstore2p model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 70 0 0 {name=l149 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 280 100 0 0 {name=l150 sig_type=std_logic lab=store2}
C {lab_pin.sym} 320 130 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 450 200 0 0 {name=Nsel2n model=nmos_rvt nfin=1}
C {lab_pin.sym} 470 170 0 0 {name=l153 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 430 200 0 0 {name=l154 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 470 230 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 450 100 0 0 {name=Nsel2p model=pmos_rvt nfin=1}
C {lab_pin.sym} 470 70 0 0 {name=l157 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 430 100 0 0 {name=l158 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 470 130 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 100 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 100 0 0 {name=Nkeep2ap model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 70 0 0 {name=l161 sig_type=std_logic lab=keep_p2}
C {lab_pin.sym} 580 100 0 0 {name=l162 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 620 130 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 750 100 0 0 {name=Nkeep2bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 770 70 0 0 {name=l165 sig_type=std_logic lab=store2}
C {lab_pin.sym} 730 100 0 0 {name=l166 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 130 0 0 {name=l167 sig_type=std_logic lab=keep_p2}
C {lab_pin.sym} 770 100 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 750 200 0 0 {name=Nkeep2bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 770 170 0 0 {name=l169 sig_type=std_logic lab=store2}
C {lab_pin.sym} 730 200 0 0 {name=l170 sig_type=std_logic lab=enb}
C {lab_pin.sym} 770 230 0 0 {name=l171 sig_type=std_logic lab=keep_n2}
C {lab_pin.sym} 770 200 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 200 0 0 {name=Nkeep2an model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 170 0 0 {name=l173 sig_type=std_logic lab=keep_n2}
C {lab_pin.sym} 580 200 0 0 {name=l174 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 620 230 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 450 0 0 {name=Npass3n model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 420 0 0 {name=l177 sig_type=std_logic lab=store3}
C {lab_pin.sym} -20 450 0 0 {name=l178 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 480 0 0 {name=l179 sig_type=std_logic lab=f3}
C {lab_pin.sym} 20 450 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 450 0 0 {name=Npass3p model=pmos_rvt nfin=2}
C {lab_pin.sym} 170 420 0 0 {name=l181 sig_type=std_logic lab=store3}
C {lab_pin.sym} 130 450 0 0 {name=l182 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 480 0 0 {name=l183 sig_type=std_logic lab=f3}
C {lab_pin.sym} 170 450 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 300 450 0 0 {name=Nstore3n model=nmos_rvt nfin=2}
C {lab_pin.sym} 320 420 0 0 {name=l185 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 280 450 0 0 {name=l186 sig_type=std_logic lab=store3}
C {lab_pin.sym} 320 480 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 300 350 0 0 {name=Nstore3p model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 320 0 0 {name=l189 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 280 350 0 0 {name=l190 sig_type=std_logic lab=store3}
C {lab_pin.sym} 320 380 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 350 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 450 450 0 0 {name=Nsel3n model=nmos_rvt nfin=2}
C {lab_pin.sym} 470 420 0 0 {name=l193 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 430 450 0 0 {name=l194 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 470 480 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 450 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 450 350 0 0 {name=Nsel3p model=pmos_rvt nfin=2}
C {lab_pin.sym} 470 320 0 0 {name=l197 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 430 350 0 0 {name=l198 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 470 380 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 350 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 350 0 0 {name=Nkeep3ap model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 320 0 0 {name=l201 sig_type=std_logic lab=keep_p3}
C {lab_pin.sym} 580 350 0 0 {name=l202 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 620 380 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 350 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 750 350 0 0 {name=Nkeep3bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 770 320 0 0 {name=l205 sig_type=std_logic lab=store3}
C {lab_pin.sym} 730 350 0 0 {name=l206 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 380 0 0 {name=l207 sig_type=std_logic lab=keep_p3}
C {lab_pin.sym} 770 350 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 750 450 0 0 {name=Nkeep3bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 770 420 0 0 {name=l209 sig_type=std_logic lab=store3}
C {lab_pin.sym} 730 450 0 0 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 770 480 0 0 {name=l211 sig_type=std_logic lab=keep_n3}
C {lab_pin.sym} 770 450 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 450 0 0 {name=Nkeep3an model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 420 0 0 {name=l213 sig_type=std_logic lab=keep_n3}
C {lab_pin.sym} 580 450 0 0 {name=l214 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 620 480 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 700 0 0 {name=Npass4n model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 670 0 0 {name=l217 sig_type=std_logic lab=store4}
C {lab_pin.sym} -20 700 0 0 {name=l218 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 730 0 0 {name=l219 sig_type=std_logic lab=f4}
C {lab_pin.sym} 20 700 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 700 0 0 {name=Npass4p model=pmos_rvt nfin=4}
C {lab_pin.sym} 170 670 0 0 {name=l221 sig_type=std_logic lab=store4}
C {lab_pin.sym} 130 700 0 0 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} 170 730 0 0 {name=l223 sig_type=std_logic lab=f4}
C {lab_pin.sym} 170 700 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 300 700 0 0 {name=Nstore4n model=nmos_rvt nfin=4}
C {lab_pin.sym} 320 670 0 0 {name=l225 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 280 700 0 0 {name=l226 sig_type=std_logic lab=store4}
C {lab_pin.sym} 320 730 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 300 600 0 0 {name=Nstore4p model=pmos_rvt nfin=4}
C {lab_pin.sym} 320 570 0 0 {name=l229 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 280 600 0 0 {name=l230 sig_type=std_logic lab=store4}
C {lab_pin.sym} 320 630 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 450 700 0 0 {name=Nsel4n model=nmos_rvt nfin=4}
C {lab_pin.sym} 470 670 0 0 {name=l233 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 430 700 0 0 {name=l234 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 470 730 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 700 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 450 600 0 0 {name=Nsel4p model=pmos_rvt nfin=4}
C {lab_pin.sym} 470 570 0 0 {name=l237 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 430 600 0 0 {name=l238 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 470 630 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 600 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 600 0 0 {name=Nkeep4ap model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l241 sig_type=std_logic lab=keep_p4}
C {lab_pin.sym} 580 600 0 0 {name=l242 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 620 630 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 750 600 0 0 {name=Nkeep4bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 770 570 0 0 {name=l245 sig_type=std_logic lab=store4}
C {lab_pin.sym} 730 600 0 0 {name=l246 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 630 0 0 {name=l247 sig_type=std_logic lab=keep_p4}
C {lab_pin.sym} 770 600 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 750 700 0 0 {name=Nkeep4bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 770 670 0 0 {name=l249 sig_type=std_logic lab=store4}
C {lab_pin.sym} 730 700 0 0 {name=l250 sig_type=std_logic lab=enb}
C {lab_pin.sym} 770 730 0 0 {name=l251 sig_type=std_logic lab=keep_n4}
C {lab_pin.sym} 770 700 0 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 700 0 0 {name=Nkeep4an model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 670 0 0 {name=l253 sig_type=std_logic lab=keep_n4}
C {lab_pin.sym} 580 700 0 0 {name=l254 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 620 730 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l256 sig_type=std_logic lab=vss}
T {bit latches drive the load gates directly from sel and selb} 0 -380 0 0 0.2 0.2 {}
T {4 fins on bit 4 and 2 on bit 3 for their 24 and 12 load fins, 1 fin on the others, and pass gates of the same size so a bit is written within the window at ss} 0 -360 0 0 0.2 0.2 {}
C {fine_load_high.sym} 1100 -300 0 0 {name=xload0}
C {lab_pin.sym} 1020.0 -320.0 0 0 {name=l257 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020.0 -300.0 0 0 {name=l258 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1020.0 -280.0 0 0 {name=l259 sig_type=std_logic lab=selb0}
C {lab_pin.sym} 1100.0 -360.0 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100.0 -240.0 0 0 {name=l261 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1350 -300 0 0 {name=xload1}
C {lab_pin.sym} 1270.0 -320.0 0 0 {name=l262 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1270.0 -300.0 0 0 {name=l263 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1270.0 -280.0 0 0 {name=l264 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 1350.0 -360.0 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350.0 -240.0 0 0 {name=l266 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 1600 -300 0 0 {name=xload2}
C {lab_pin.sym} 1520.0 -320.0 0 0 {name=l267 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520.0 -300.0 0 0 {name=l268 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1520.0 -280.0 0 0 {name=l269 sig_type=std_logic lab=selb1}
C {lab_pin.sym} 1600.0 -360.0 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600.0 -240.0 0 0 {name=l271 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1850 -300 0 0 {name=xload3}
C {lab_pin.sym} 1770.0 -320.0 0 0 {name=l272 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1770.0 -300.0 0 0 {name=l273 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1770.0 -280.0 0 0 {name=l274 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 1850.0 -360.0 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850.0 -240.0 0 0 {name=l276 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 2100 -300 0 0 {name=xload4}
C {lab_pin.sym} 2020.0 -320.0 0 0 {name=l277 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2020.0 -300.0 0 0 {name=l278 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2020.0 -280.0 0 0 {name=l279 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 2100.0 -360.0 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 -240.0 0 0 {name=l281 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2350 -300 0 0 {name=xload5}
C {lab_pin.sym} 2270.0 -320.0 0 0 {name=l282 sig_type=std_logic lab=out}
C {lab_pin.sym} 2270.0 -300.0 0 0 {name=l283 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2270.0 -280.0 0 0 {name=l284 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 2350.0 -360.0 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2350.0 -240.0 0 0 {name=l286 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2600 -300 0 0 {name=xload6}
C {lab_pin.sym} 2520.0 -320.0 0 0 {name=l287 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520.0 -300.0 0 0 {name=l288 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2520.0 -280.0 0 0 {name=l289 sig_type=std_logic lab=selb2}
C {lab_pin.sym} 2600.0 -360.0 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600.0 -240.0 0 0 {name=l291 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 2850 -300 0 0 {name=xload7}
C {lab_pin.sym} 2770.0 -320.0 0 0 {name=l292 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2770.0 -300.0 0 0 {name=l293 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 2770.0 -280.0 0 0 {name=l294 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 2850.0 -360.0 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2850.0 -240.0 0 0 {name=l296 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1100 -100 0 0 {name=xload8}
C {lab_pin.sym} 1020.0 -120.0 0 0 {name=l297 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020.0 -100.0 0 0 {name=l298 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1020.0 -80.0 0 0 {name=l299 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 1100.0 -160.0 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100.0 -40.0 0 0 {name=l301 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1350 -100 0 0 {name=xload9}
C {lab_pin.sym} 1270.0 -120.0 0 0 {name=l302 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1270.0 -100.0 0 0 {name=l303 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1270.0 -80.0 0 0 {name=l304 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 1350.0 -160.0 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350.0 -40.0 0 0 {name=l306 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1600 -100 0 0 {name=xload10}
C {lab_pin.sym} 1520.0 -120.0 0 0 {name=l307 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520.0 -100.0 0 0 {name=l308 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1520.0 -80.0 0 0 {name=l309 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 1600.0 -160.0 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600.0 -40.0 0 0 {name=l311 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 1850 -100 0 0 {name=xload11}
C {lab_pin.sym} 1770.0 -120.0 0 0 {name=l312 sig_type=std_logic lab=out}
C {lab_pin.sym} 1770.0 -100.0 0 0 {name=l313 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1770.0 -80.0 0 0 {name=l314 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 1850.0 -160.0 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850.0 -40.0 0 0 {name=l316 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2100 -100 0 0 {name=xload12}
C {lab_pin.sym} 2020.0 -120.0 0 0 {name=l317 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020.0 -100.0 0 0 {name=l318 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 2020.0 -80.0 0 0 {name=l319 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 2100.0 -160.0 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 -40.0 0 0 {name=l321 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2350 -100 0 0 {name=xload13}
C {lab_pin.sym} 2270.0 -120.0 0 0 {name=l322 sig_type=std_logic lab=out}
C {lab_pin.sym} 2270.0 -100.0 0 0 {name=l323 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 2270.0 -80.0 0 0 {name=l324 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 2350.0 -160.0 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2350.0 -40.0 0 0 {name=l326 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2600 -100 0 0 {name=xload14}
C {lab_pin.sym} 2520.0 -120.0 0 0 {name=l327 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520.0 -100.0 0 0 {name=l328 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 2520.0 -80.0 0 0 {name=l329 sig_type=std_logic lab=selb3}
C {lab_pin.sym} 2600.0 -160.0 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600.0 -40.0 0 0 {name=l331 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 2850 -100 0 0 {name=xload15}
C {lab_pin.sym} 2770.0 -120.0 0 0 {name=l332 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2770.0 -100.0 0 0 {name=l333 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2770.0 -80.0 0 0 {name=l334 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2850.0 -160.0 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2850.0 -40.0 0 0 {name=l336 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1100 100 0 0 {name=xload16}
C {lab_pin.sym} 1020.0 80.0 0 0 {name=l337 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020.0 100.0 0 0 {name=l338 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1020.0 120.0 0 0 {name=l339 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1100.0 40.0 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100.0 160.0 0 0 {name=l341 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1350 100 0 0 {name=xload17}
C {lab_pin.sym} 1270.0 80.0 0 0 {name=l342 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1270.0 100.0 0 0 {name=l343 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1270.0 120.0 0 0 {name=l344 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1350.0 40.0 0 0 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350.0 160.0 0 0 {name=l346 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1600 100 0 0 {name=xload18}
C {lab_pin.sym} 1520.0 80.0 0 0 {name=l347 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1520.0 100.0 0 0 {name=l348 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1520.0 120.0 0 0 {name=l349 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1600.0 40.0 0 0 {name=l350 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600.0 160.0 0 0 {name=l351 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 1850 100 0 0 {name=xload19}
C {lab_pin.sym} 1770.0 80.0 0 0 {name=l352 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1770.0 100.0 0 0 {name=l353 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1770.0 120.0 0 0 {name=l354 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1850.0 40.0 0 0 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850.0 160.0 0 0 {name=l356 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 2100 100 0 0 {name=xload20}
C {lab_pin.sym} 2020.0 80.0 0 0 {name=l357 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2020.0 100.0 0 0 {name=l358 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2020.0 120.0 0 0 {name=l359 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2100.0 40.0 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 160.0 0 0 {name=l361 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 2350 100 0 0 {name=xload21}
C {lab_pin.sym} 2270.0 80.0 0 0 {name=l362 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2270.0 100.0 0 0 {name=l363 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2270.0 120.0 0 0 {name=l364 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2350.0 40.0 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2350.0 160.0 0 0 {name=l366 sig_type=std_logic lab=vss}
C {fine_load_high.sym} 2600 100 0 0 {name=xload22}
C {lab_pin.sym} 2520.0 80.0 0 0 {name=l367 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2520.0 100.0 0 0 {name=l368 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2520.0 120.0 0 0 {name=l369 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2600.0 40.0 0 0 {name=l370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600.0 160.0 0 0 {name=l371 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2850 100 0 0 {name=xload23}
C {lab_pin.sym} 2770.0 80.0 0 0 {name=l372 sig_type=std_logic lab=out}
C {lab_pin.sym} 2770.0 100.0 0 0 {name=l373 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2770.0 120.0 0 0 {name=l374 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2850.0 40.0 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2850.0 160.0 0 0 {name=l376 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 1100 300 0 0 {name=xload24}
C {lab_pin.sym} 1020.0 280.0 0 0 {name=l377 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020.0 300.0 0 0 {name=l378 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1020.0 320.0 0 0 {name=l379 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1100.0 240.0 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100.0 360.0 0 0 {name=l381 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 1350 300 0 0 {name=xload25}
C {lab_pin.sym} 1270.0 280.0 0 0 {name=l382 sig_type=std_logic lab=out}
C {lab_pin.sym} 1270.0 300.0 0 0 {name=l383 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1270.0 320.0 0 0 {name=l384 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1350.0 240.0 0 0 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350.0 360.0 0 0 {name=l386 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 1600 300 0 0 {name=xload26}
C {lab_pin.sym} 1520.0 280.0 0 0 {name=l387 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l388 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1520.0 320.0 0 0 {name=l389 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1600.0 240.0 0 0 {name=l390 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600.0 360.0 0 0 {name=l391 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 1850 300 0 0 {name=xload27}
C {lab_pin.sym} 1770.0 280.0 0 0 {name=l392 sig_type=std_logic lab=out}
C {lab_pin.sym} 1770.0 300.0 0 0 {name=l393 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 1770.0 320.0 0 0 {name=l394 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 1850.0 240.0 0 0 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850.0 360.0 0 0 {name=l396 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2100 300 0 0 {name=xload28}
C {lab_pin.sym} 2020.0 280.0 0 0 {name=l397 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020.0 300.0 0 0 {name=l398 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2020.0 320.0 0 0 {name=l399 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2100.0 240.0 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 360.0 0 0 {name=l401 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2350 300 0 0 {name=xload29}
C {lab_pin.sym} 2270.0 280.0 0 0 {name=l402 sig_type=std_logic lab=out}
C {lab_pin.sym} 2270.0 300.0 0 0 {name=l403 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2270.0 320.0 0 0 {name=l404 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2350.0 240.0 0 0 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2350.0 360.0 0 0 {name=l406 sig_type=std_logic lab=vss}
C {fine_load_low.sym} 2600 300 0 0 {name=xload30}
C {lab_pin.sym} 2520.0 280.0 0 0 {name=l407 sig_type=std_logic lab=out}
C {lab_pin.sym} 2520.0 300.0 0 0 {name=l408 sig_type=std_logic lab=sel4}
C {lab_pin.sym} 2520.0 320.0 0 0 {name=l409 sig_type=std_logic lab=selb4}
C {lab_pin.sym} 2600.0 240.0 0 0 {name=l410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600.0 360.0 0 0 {name=l411 sig_type=std_logic lab=vss}
T {bit k has 2^k units split evenly between mid and out, and bit 0 is on mid} 1100 -380 0 0 0.2 0.2 {}
T {on a rising edge the first-stage nfet pulls mid and the second-stage pfet pulls out, so each edge sees one nfet and one pfet} 1100 -360 0 0 0.2 0.2 {}
