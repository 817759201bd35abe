v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=ckin}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=search}
C {ipin.sym} -300 -125 0 0 {name=p10 lab=load}
C {opin.sym} -300 -110 0 0 {name=p4 lab=gated}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ckdiv}
C {opin.sym} -300 -50 0 0 {name=p6 lab=strobe}
C {opin.sym} -300 -20 0 0 {name=p7 lab=upd}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p9 lab=vss}
C {ipin.sym} -300 70 0 0 {name=p11 lab=par}
C {opin.sym} -300 100 0 0 {name=p12 lab=tok}
T {4+4 fins: the receiver branch load,
6+6 fins for about 40 fins of clock load} 0 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 40 120 2 1 {name=Npck1 model=pmos_rvt nfin=4}
C {lab_pin.sym} 60 150 2 0 {name=l1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 120 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 90 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 120 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 120 0 0 {name=Nnck1 model=nmos_rvt nfin=4}
C {lab_pin.sym} 280 90 2 0 {name=l5 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 150 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 120 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 40 310 2 1 {name=Npck2 model=pmos_rvt nfin=6}
C {lab_pin.sym} 60 340 2 0 {name=l9 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 310 0 0 {name=l10 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 60 280 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 310 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 310 0 0 {name=Nnck2 model=nmos_rvt nfin=6}
C {lab_pin.sym} 280 280 2 0 {name=l13 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 240 310 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 280 340 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 310 2 0 {name=l16 sig_type=std_logic lab=vss}
T {ripple counter, count is qn2 qn1 qn0} 0 500 0 0 0.25 0.25 {}
C {div8_tspc.sym} 100 620 0 0 {name=xcount0}
C {lab_pin.sym} 0 600 0 0 {name=l17 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 0 640 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 200 600 2 0 {name=l19 sig_type=std_logic lab=q0}
C {lab_pin.sym} 200 640 2 0 {name=l20 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 100 540 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 700 0 0 {name=l22 sig_type=std_logic lab=vss}
C {div8_tspc.sym} 100 810 0 0 {name=xcount1}
C {lab_pin.sym} 0 790 0 0 {name=l23 sig_type=std_logic lab=q0}
C {lab_pin.sym} 0 830 0 0 {name=l24 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 200 790 2 0 {name=l25 sig_type=std_logic lab=q1}
C {lab_pin.sym} 200 830 2 0 {name=l26 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 100 730 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 890 0 0 {name=l28 sig_type=std_logic lab=vss}
C {div8_tspc.sym} 100 1000 0 0 {name=xcount2}
C {lab_pin.sym} 0 980 0 0 {name=l29 sig_type=std_logic lab=q1}
C {lab_pin.sym} 0 1020 0 0 {name=l30 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 200 980 2 0 {name=l31 sig_type=std_logic lab=q2}
C {lab_pin.sym} 200 1020 2 0 {name=l32 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 100 920 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1080 0 0 {name=l34 sig_type=std_logic lab=vss}
T {1 and 2 fin decode: ripple and decode settle
in under half a period at 4 GHz and ss.
upd needs load as well, so a frame without a code change loads nothing} 600 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 640 120 2 1 {name=Npupd_deca model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 150 2 0 {name=l35 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 620 120 0 0 {name=l36 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 90 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 120 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 860 120 2 1 {name=Npupd_decb model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 150 2 0 {name=l39 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 840 120 0 0 {name=l40 sig_type=std_logic lab=q1}
C {lab_pin.sym} 880 90 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 120 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1080 120 2 1 {name=Npupd_decc model=pmos_rvt nfin=1}
C {lab_pin.sym} 1100 150 2 0 {name=l43 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 1060 120 0 0 {name=l44 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1100 90 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 120 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 120 0 0 {name=Nnupd_deca model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 90 2 0 {name=l47 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 1280 120 0 0 {name=l48 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1320 150 2 0 {name=l49 sig_type=std_logic lab=upd_dec_mid1}
C {lab_pin.sym} 1320 120 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 640 310 0 0 {name=Nnupd_decb model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 280 2 0 {name=l51 sig_type=std_logic lab=upd_dec_mid1}
C {lab_pin.sym} 620 310 0 0 {name=l52 sig_type=std_logic lab=q1}
C {lab_pin.sym} 660 340 2 0 {name=l53 sig_type=std_logic lab=upd_dec_mid2}
C {lab_pin.sym} 660 310 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 860 310 0 0 {name=Nnupd_decc model=nmos_rvt nfin=2}
C {lab_pin.sym} 880 280 2 0 {name=l55 sig_type=std_logic lab=upd_dec_mid2}
C {lab_pin.sym} 840 310 0 0 {name=l56 sig_type=std_logic lab=q0}
C {lab_pin.sym} 880 340 2 0 {name=l57 sig_type=std_logic lab=upd_dec_mid3}
C {lab_pin.sym} 880 310 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1080 310 2 1 {name=Npupd_dec model=pmos_rvt nfin=1}
C {lab_pin.sym} 1100 340 2 0 {name=l59 sig_type=std_logic lab=upd_d}
C {lab_pin.sym} 1060 310 0 0 {name=l60 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 1100 280 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 310 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 310 0 0 {name=Nnupd_dec model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 280 2 0 {name=l63 sig_type=std_logic lab=upd_d}
C {lab_pin.sym} 1280 310 0 0 {name=l64 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 1320 340 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 310 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 640 500 2 1 {name=Npstrobe_deca model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 530 2 0 {name=l67 sig_type=std_logic lab=strobe_dn}
C {lab_pin.sym} 620 500 0 0 {name=l68 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 470 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 500 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 860 500 2 1 {name=Npstrobe_decb model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 530 2 0 {name=l71 sig_type=std_logic lab=strobe_dn}
C {lab_pin.sym} 840 500 0 0 {name=l72 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 880 470 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 500 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1080 500 2 1 {name=Npstrobe_decc model=pmos_rvt nfin=1}
C {lab_pin.sym} 1100 530 2 0 {name=l75 sig_type=std_logic lab=strobe_dn}
C {lab_pin.sym} 1060 500 0 0 {name=l76 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 1100 470 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 500 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 500 0 0 {name=Nnstrobe_deca model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 470 2 0 {name=l79 sig_type=std_logic lab=strobe_dn}
C {lab_pin.sym} 1280 500 0 0 {name=l80 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1320 530 2 0 {name=l81 sig_type=std_logic lab=strobe_dec_mid1}
C {lab_pin.sym} 1320 500 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 640 690 0 0 {name=Nnstrobe_decb model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 660 2 0 {name=l83 sig_type=std_logic lab=strobe_dec_mid1}
C {lab_pin.sym} 620 690 0 0 {name=l84 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 660 720 2 0 {name=l85 sig_type=std_logic lab=strobe_dec_mid2}
C {lab_pin.sym} 660 690 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 860 690 0 0 {name=Nnstrobe_decc model=nmos_rvt nfin=2}
C {lab_pin.sym} 880 660 2 0 {name=l87 sig_type=std_logic lab=strobe_dec_mid2}
C {lab_pin.sym} 840 690 0 0 {name=l88 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 880 720 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 690 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1080 690 2 1 {name=Npstrobe_dec model=pmos_rvt nfin=1}
C {lab_pin.sym} 1100 720 2 0 {name=l91 sig_type=std_logic lab=strobe_d}
C {lab_pin.sym} 1060 690 0 0 {name=l92 sig_type=std_logic lab=strobe_dn}
C {lab_pin.sym} 1100 660 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 690 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 690 0 0 {name=Nnstrobe_dec model=nmos_rvt nfin=1}
C {lab_pin.sym} 1320 660 2 0 {name=l95 sig_type=std_logic lab=strobe_d}
C {lab_pin.sym} 1280 690 0 0 {name=l96 sig_type=std_logic lab=strobe_dn}
C {lab_pin.sym} 1320 720 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 690 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 640 880 2 1 {name=Npckdiv_dec model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 910 2 0 {name=l99 sig_type=std_logic lab=ckdiv_d}
C {lab_pin.sym} 620 880 0 0 {name=l100 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 850 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 880 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 860 880 0 0 {name=Nnckdiv_dec model=nmos_rvt nfin=1}
C {lab_pin.sym} 880 850 2 0 {name=l103 sig_type=std_logic lab=ckdiv_d}
C {lab_pin.sym} 840 880 0 0 {name=l104 sig_type=std_logic lab=q2}
C {lab_pin.sym} 880 910 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 880 2 0 {name=l106 sig_type=std_logic lab=vss}
T {retiming and search sampling on ck} 600 1070 0 0 0.25 0.25 {}
C {div8_dff.sym} 700 1190 0 0 {name=xckdiv}
C {lab_pin.sym} 600 1150 0 0 {name=l107 sig_type=std_logic lab=ckdiv_d}
C {lab_pin.sym} 600 1190 0 0 {name=l108 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 600 1230 0 0 {name=l109 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 800 1150 2 0 {name=l110 sig_type=std_logic lab=ckdiv_q}
C {lab_pin.sym} 700 1090 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1290 0 0 {name=l112 sig_type=std_logic lab=vss}
C {div8_dff.sym} 920 1190 0 0 {name=xupd}
C {lab_pin.sym} 820 1150 0 0 {name=l113 sig_type=std_logic lab=upd_d}
C {lab_pin.sym} 820 1190 0 0 {name=l114 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 820 1230 0 0 {name=l115 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1020 1150 2 0 {name=l116 sig_type=std_logic lab=upd_q}
C {lab_pin.sym} 920 1090 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1290 0 0 {name=l118 sig_type=std_logic lab=vss}
C {div8_dff.sym} 700 1380 0 0 {name=xstrobe}
C {lab_pin.sym} 600 1340 0 0 {name=l119 sig_type=std_logic lab=strobe_d}
C {lab_pin.sym} 600 1380 0 0 {name=l120 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 600 1420 0 0 {name=l121 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 800 1340 2 0 {name=l122 sig_type=std_logic lab=strobe_q}
C {lab_pin.sym} 700 1280 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1480 0 0 {name=l124 sig_type=std_logic lab=vss}
C {div8_dff.sym} 920 1380 0 0 {name=xsearch}
C {lab_pin.sym} 820 1340 0 0 {name=l125 sig_type=std_logic lab=search}
C {lab_pin.sym} 820 1380 0 0 {name=l126 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 820 1420 0 0 {name=l127 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1020 1340 2 0 {name=l128 sig_type=std_logic lab=search_q}
C {lab_pin.sym} 920 1280 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1480 0 0 {name=l130 sig_type=std_logic lab=vss}
T {4+4 fin drivers for the controller and detector. upd has 6+6 fins
for the fine line's upd inputs; the coarse line now takes tok} 1600 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 1640 120 2 1 {name=Npckdiv1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1660 150 2 0 {name=l131 sig_type=std_logic lab=ckdiv_n}
C {lab_pin.sym} 1620 120 0 0 {name=l132 sig_type=std_logic lab=ckdiv_q}
C {lab_pin.sym} 1660 90 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 120 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1860 120 0 0 {name=Nnckdiv1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1880 90 2 0 {name=l135 sig_type=std_logic lab=ckdiv_n}
C {lab_pin.sym} 1840 120 0 0 {name=l136 sig_type=std_logic lab=ckdiv_q}
C {lab_pin.sym} 1880 150 2 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 120 2 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2080 120 2 1 {name=Npckdiv2 model=pmos_rvt nfin=4}
C {lab_pin.sym} 2100 150 2 0 {name=l139 sig_type=std_logic lab=ckdiv}
C {lab_pin.sym} 2060 120 0 0 {name=l140 sig_type=std_logic lab=ckdiv_n}
C {lab_pin.sym} 2100 90 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 120 2 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2300 120 0 0 {name=Nnckdiv2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2320 90 2 0 {name=l143 sig_type=std_logic lab=ckdiv}
C {lab_pin.sym} 2280 120 0 0 {name=l144 sig_type=std_logic lab=ckdiv_n}
C {lab_pin.sym} 2320 150 2 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 120 2 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1640 310 2 1 {name=Npupd1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1660 340 2 0 {name=l147 sig_type=std_logic lab=upd_n}
C {lab_pin.sym} 1620 310 0 0 {name=l148 sig_type=std_logic lab=upd_q}
C {lab_pin.sym} 1660 280 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 310 2 0 {name=l150 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1860 310 0 0 {name=Nnupd1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1880 280 2 0 {name=l151 sig_type=std_logic lab=upd_n}
C {lab_pin.sym} 1840 310 0 0 {name=l152 sig_type=std_logic lab=upd_q}
C {lab_pin.sym} 1880 340 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 310 2 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2080 310 2 1 {name=Npupd2 model=pmos_rvt nfin=6}
C {lab_pin.sym} 2100 340 2 0 {name=l155 sig_type=std_logic lab=upd}
C {lab_pin.sym} 2060 310 0 0 {name=l156 sig_type=std_logic lab=upd_n}
C {lab_pin.sym} 2100 280 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 310 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2300 310 0 0 {name=Nnupd2 model=nmos_rvt nfin=6}
C {lab_pin.sym} 2320 280 2 0 {name=l159 sig_type=std_logic lab=upd}
C {lab_pin.sym} 2280 310 0 0 {name=l160 sig_type=std_logic lab=upd_n}
C {lab_pin.sym} 2320 340 2 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 310 2 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1640 500 2 1 {name=Npstrobe1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1660 530 2 0 {name=l163 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1620 500 0 0 {name=l164 sig_type=std_logic lab=strobe_q}
C {lab_pin.sym} 1660 470 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 500 2 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1860 500 0 0 {name=Nnstrobe1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1880 470 2 0 {name=l167 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 1840 500 0 0 {name=l168 sig_type=std_logic lab=strobe_q}
C {lab_pin.sym} 1880 530 2 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 500 2 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2080 500 2 1 {name=Npstrobe2 model=pmos_rvt nfin=4}
C {lab_pin.sym} 2100 530 2 0 {name=l171 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2060 500 0 0 {name=l172 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 2100 470 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 500 2 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2300 500 0 0 {name=Nnstrobe2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2320 470 2 0 {name=l175 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2280 500 0 0 {name=l176 sig_type=std_logic lab=strobe_n}
C {lab_pin.sym} 2320 530 2 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 500 2 0 {name=l178 sig_type=std_logic lab=vss}
T {enable is retimed on the falling edge so that it only
changes while ckin is low, and the gate never cuts a pulse.
4+4 fins drive the 22 fins of the first NAND} 1600 690 0 0 0.25 0.25 {}
C {devices/pfet.sym} 1640 830 2 1 {name=Npen_deca model=pmos_rvt nfin=1}
C {lab_pin.sym} 1660 860 2 0 {name=l179 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1620 830 0 0 {name=l180 sig_type=std_logic lab=launch_qn}
C {lab_pin.sym} 1660 800 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 830 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1860 830 2 1 {name=Npen_decb model=pmos_rvt nfin=1}
C {lab_pin.sym} 1880 860 2 0 {name=l183 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1840 830 0 0 {name=l184 sig_type=std_logic lab=search_q}
C {lab_pin.sym} 1880 800 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 830 2 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2080 830 0 0 {name=Nnen_deca model=nmos_rvt nfin=1}
C {lab_pin.sym} 2100 800 2 0 {name=l187 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 2060 830 0 0 {name=l188 sig_type=std_logic lab=launch_qn}
C {lab_pin.sym} 2100 860 2 0 {name=l189 sig_type=std_logic lab=en_dec_mid}
C {lab_pin.sym} 2100 830 2 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2300 830 0 0 {name=Nnen_decb model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 800 2 0 {name=l191 sig_type=std_logic lab=en_dec_mid}
C {lab_pin.sym} 2280 830 0 0 {name=l192 sig_type=std_logic lab=search_q}
C {lab_pin.sym} 2320 860 2 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 830 2 0 {name=l194 sig_type=std_logic lab=vss}
C {div8_dff.sym} 1700 1040 0 0 {name=xenable}
C {lab_pin.sym} 1600 1000 0 0 {name=l195 sig_type=std_logic lab=en_d}
C {lab_pin.sym} 1600 1040 0 0 {name=l196 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1600 1080 0 0 {name=l197 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1800 1000 2 0 {name=l198 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1700 940 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1140 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1860 1020 2 1 {name=Npen1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1880 1050 2 0 {name=l201 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1840 1020 0 0 {name=l202 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1880 990 2 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1020 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2080 1020 0 0 {name=Nnen1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2100 990 2 0 {name=l205 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2060 1020 0 0 {name=l206 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 2100 1050 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1020 2 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2300 1020 2 1 {name=Npen2 model=pmos_rvt nfin=4}
C {lab_pin.sym} 2320 1050 2 0 {name=l209 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2280 1020 0 0 {name=l210 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2320 990 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1020 2 0 {name=l212 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1640 1210 0 0 {name=Nnen2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1660 1180 2 0 {name=l213 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1620 1210 0 0 {name=l214 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1660 1240 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1210 2 0 {name=l216 sig_type=std_logic lab=vss}
T {hold keeps the search pulse high until just after the
next rising edge. 6+6 fins drive the 32 fins of the second NAND} 1600 1400 0 0 0.25 0.25 {}
C {devices/pfet.sym} 1640 1520 2 1 {name=Nphold_deca model=pmos_rvt nfin=1}
C {lab_pin.sym} 1660 1550 2 0 {name=l217 sig_type=std_logic lab=hold_dn}
C {lab_pin.sym} 1620 1520 0 0 {name=l218 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 1660 1490 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1520 2 0 {name=l220 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1860 1520 2 1 {name=Nphold_decb model=pmos_rvt nfin=1}
C {lab_pin.sym} 1880 1550 2 0 {name=l221 sig_type=std_logic lab=hold_dn}
C {lab_pin.sym} 1840 1520 0 0 {name=l222 sig_type=std_logic lab=search_q}
C {lab_pin.sym} 1880 1490 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1520 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2080 1520 0 0 {name=Nnhold_deca model=nmos_rvt nfin=1}
C {lab_pin.sym} 2100 1490 2 0 {name=l225 sig_type=std_logic lab=hold_dn}
C {lab_pin.sym} 2060 1520 0 0 {name=l226 sig_type=std_logic lab=en_q}
C {lab_pin.sym} 2100 1550 2 0 {name=l227 sig_type=std_logic lab=hold_dec_mid}
C {lab_pin.sym} 2100 1520 2 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2300 1520 0 0 {name=Nnhold_decb model=nmos_rvt nfin=1}
C {lab_pin.sym} 2320 1490 2 0 {name=l229 sig_type=std_logic lab=hold_dec_mid}
C {lab_pin.sym} 2280 1520 0 0 {name=l230 sig_type=std_logic lab=search_q}
C {lab_pin.sym} 2320 1550 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1520 2 0 {name=l232 sig_type=std_logic lab=vss}
C {div8_dff.sym} 1700 1730 0 0 {name=xhold}
C {lab_pin.sym} 1600 1690 0 0 {name=l233 sig_type=std_logic lab=hold_dn}
C {lab_pin.sym} 1600 1730 0 0 {name=l234 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1600 1770 0 0 {name=l235 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1800 1690 2 0 {name=l236 sig_type=std_logic lab=hold_qn}
C {lab_pin.sym} 1700 1630 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1830 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1860 1710 2 1 {name=Nphold1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1880 1740 2 0 {name=l239 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1840 1710 0 0 {name=l240 sig_type=std_logic lab=hold_qn}
C {lab_pin.sym} 1880 1680 2 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1710 2 0 {name=l242 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2080 1710 0 0 {name=Nnhold1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2100 1680 2 0 {name=l243 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2060 1710 0 0 {name=l244 sig_type=std_logic lab=hold_qn}
C {lab_pin.sym} 2100 1740 2 0 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1710 2 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2300 1710 2 1 {name=Nphold2 model=pmos_rvt nfin=6}
C {lab_pin.sym} 2320 1740 2 0 {name=l247 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 2280 1710 0 0 {name=l248 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2320 1680 2 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1710 2 0 {name=l250 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1640 1900 0 0 {name=Nnhold2 model=nmos_rvt nfin=6}
C {lab_pin.sym} 1660 1870 2 0 {name=l251 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1620 1900 0 0 {name=l252 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1660 1930 2 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1900 2 0 {name=l254 sig_type=std_logic lab=vss}
T {low-Vt gate: 15 ps at ss into the line input, measured when its NANDs had 16+16 fins (now 32+32).
ckin sees 8p+9n fins. The static inputs sit at the bottom of
the stacks with wider nfets (14 and 18 fins), which balances
rise and fall to within 1 ps at ss} 2600 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 2640 160 2 1 {name=Npgate_aa model=pmos_lvt nfin=8}
C {lab_pin.sym} 2660 190 2 0 {name=l255 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 2620 160 0 0 {name=l256 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 2660 130 2 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 160 2 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2860 160 2 1 {name=Npgate_ab model=pmos_lvt nfin=8}
C {lab_pin.sym} 2880 190 2 0 {name=l259 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 2840 160 0 0 {name=l260 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2880 130 2 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 160 2 0 {name=l262 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 3080 160 0 0 {name=Nngate_aa model=nmos_lvt nfin=9}
C {lab_pin.sym} 3100 130 2 0 {name=l263 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 3060 160 0 0 {name=l264 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 3100 190 2 0 {name=l265 sig_type=std_logic lab=gate_a_mid}
C {lab_pin.sym} 3100 160 2 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 3300 160 0 0 {name=Nngate_ab model=nmos_lvt nfin=14}
C {lab_pin.sym} 3320 130 2 0 {name=l267 sig_type=std_logic lab=gate_a_mid}
C {lab_pin.sym} 3280 160 0 0 {name=l268 sig_type=std_logic lab=enable}
C {lab_pin.sym} 3320 190 2 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 160 2 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2640 350 2 1 {name=Npgate_ba model=pmos_lvt nfin=14}
C {lab_pin.sym} 2660 380 2 0 {name=l271 sig_type=std_logic lab=gated}
C {lab_pin.sym} 2620 350 0 0 {name=l272 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 2660 320 2 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 350 2 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2860 350 2 1 {name=Npgate_bb model=pmos_lvt nfin=14}
C {lab_pin.sym} 2880 380 2 0 {name=l275 sig_type=std_logic lab=gated}
C {lab_pin.sym} 2840 350 0 0 {name=l276 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 2880 320 2 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 350 2 0 {name=l278 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 3080 350 0 0 {name=Nngate_ba model=nmos_lvt nfin=14}
C {lab_pin.sym} 3100 320 2 0 {name=l279 sig_type=std_logic lab=gated}
C {lab_pin.sym} 3060 350 0 0 {name=l280 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 3100 380 2 0 {name=l281 sig_type=std_logic lab=gate_b_mid}
C {lab_pin.sym} 3100 350 2 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 3300 350 0 0 {name=Nngate_bb model=nmos_lvt nfin=18}
C {lab_pin.sym} 3320 320 2 0 {name=l283 sig_type=std_logic lab=gate_b_mid}
C {lab_pin.sym} 3280 350 0 0 {name=l284 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 3320 380 2 0 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 350 2 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1080 880 2 1 {name=Npupd_decd model=pmos_rvt nfin=1}
C {lab_pin.sym} 1100 910 2 0 {name=l301 sig_type=std_logic lab=upd_dn}
C {lab_pin.sym} 1060 880 0 0 {name=l302 sig_type=std_logic lab=load}
C {lab_pin.sym} 1100 850 2 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 880 2 0 {name=l304 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1300 880 0 0 {name=Nnupd_decd model=nmos_rvt nfin=2}
C {lab_pin.sym} 1320 850 2 0 {name=l305 sig_type=std_logic lab=upd_dec_mid3}
C {lab_pin.sym} 1280 880 0 0 {name=l306 sig_type=std_logic lab=load}
C {lab_pin.sym} 1320 910 2 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 880 2 0 {name=l308 sig_type=std_logic lab=vss}
T {launch decode: count 6, retimed on ck so that the falling-edge
enable opens the gate for edge 6 in search} 600 1600 0 0 0.25 0.25 {}
C {devices/pfet.sym} 640 1700 2 1 {name=Nplaunch_deca model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 1730 2 0 {name=l309 sig_type=std_logic lab=launch_dn}
C {lab_pin.sym} 620 1700 0 0 {name=l310 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 1670 2 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1700 2 0 {name=l312 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 860 1700 2 1 {name=Nplaunch_decb model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 1730 2 0 {name=l313 sig_type=std_logic lab=launch_dn}
C {lab_pin.sym} 840 1700 0 0 {name=l314 sig_type=std_logic lab=q1}
C {lab_pin.sym} 880 1670 2 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1700 2 0 {name=l316 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1080 1700 2 1 {name=Nplaunch_decc model=pmos_rvt nfin=1}
C {lab_pin.sym} 1100 1730 2 0 {name=l317 sig_type=std_logic lab=launch_dn}
C {lab_pin.sym} 1060 1700 0 0 {name=l318 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 1100 1670 2 0 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1700 2 0 {name=l320 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 640 1890 0 0 {name=Nnlaunch_deca model=nmos_rvt nfin=2}
C {lab_pin.sym} 660 1860 2 0 {name=l321 sig_type=std_logic lab=launch_dn}
C {lab_pin.sym} 620 1890 0 0 {name=l322 sig_type=std_logic lab=q2}
C {lab_pin.sym} 660 1920 2 0 {name=l323 sig_type=std_logic lab=launch_dec_mid1}
C {lab_pin.sym} 660 1890 2 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 860 1890 0 0 {name=Nnlaunch_decb model=nmos_rvt nfin=2}
C {lab_pin.sym} 880 1860 2 0 {name=l325 sig_type=std_logic lab=launch_dec_mid1}
C {lab_pin.sym} 840 1890 0 0 {name=l326 sig_type=std_logic lab=q1}
C {lab_pin.sym} 880 1920 2 0 {name=l327 sig_type=std_logic lab=launch_dec_mid2}
C {lab_pin.sym} 880 1890 2 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1080 1890 0 0 {name=Nnlaunch_decc model=nmos_rvt nfin=2}
C {lab_pin.sym} 1100 1860 2 0 {name=l329 sig_type=std_logic lab=launch_dec_mid2}
C {lab_pin.sym} 1060 1890 0 0 {name=l330 sig_type=std_logic lab=qn0}
C {lab_pin.sym} 1100 1920 2 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1890 2 0 {name=l332 sig_type=std_logic lab=vss}
C {div8_dff.sym} 1400 1800 0 0 {name=xlaunch}
C {lab_pin.sym} 1300 1760 0 0 {name=l333 sig_type=std_logic lab=launch_dn}
C {lab_pin.sym} 1300 1800 0 0 {name=l334 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1300 1840 0 0 {name=l335 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1500 1760 2 0 {name=l336 sig_type=std_logic lab=launch_qn}
C {lab_pin.sym} 1400 1700 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1900 0 0 {name=l338 sig_type=std_logic lab=vss}
C {div8_dff.sym} 2600 1200 0 0 {name=xupdf}
C {lab_pin.sym} 2500 1160 0 0 {name=l339 sig_type=std_logic lab=upd_q}
C {lab_pin.sym} 2500 1200 0 0 {name=l340 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2500 1240 0 0 {name=l341 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2700 1160 0 0 {name=l342 sig_type=std_logic lab=uf_q}
C {lab_pin.sym} 2600 1100 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 1300 0 0 {name=l344 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2850 1100 0 0 {name=Nparbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 2870 1070 0 0 {name=l345 sig_type=std_logic lab=parb}
C {lab_pin.sym} 2830 1100 0 0 {name=l346 sig_type=std_logic lab=par}
C {lab_pin.sym} 2870 1130 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2870 1100 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2850 1200 0 0 {name=Nparbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 2870 1170 0 0 {name=l349 sig_type=std_logic lab=parb}
C {lab_pin.sym} 2830 1200 0 0 {name=l350 sig_type=std_logic lab=par}
C {lab_pin.sym} 2870 1230 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2870 1200 0 0 {name=l352 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 3000 1200 0 0 {name=Ntokan model=nmos_rvt nfin=2}
C {lab_pin.sym} 3020 1170 0 0 {name=l353 sig_type=std_logic lab=tokm}
C {lab_pin.sym} 2980 1200 0 0 {name=l354 sig_type=std_logic lab=parb}
C {lab_pin.sym} 3020 1230 0 0 {name=l355 sig_type=std_logic lab=upd_q}
C {lab_pin.sym} 3020 1200 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 3000 1100 0 0 {name=Ntokap model=pmos_rvt nfin=2}
C {lab_pin.sym} 3020 1070 0 0 {name=l357 sig_type=std_logic lab=tokm}
C {lab_pin.sym} 2980 1100 0 0 {name=l358 sig_type=std_logic lab=par}
C {lab_pin.sym} 3020 1130 0 0 {name=l359 sig_type=std_logic lab=upd_q}
C {lab_pin.sym} 3020 1100 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 3150 1200 0 0 {name=Ntokbn model=nmos_rvt nfin=2}
C {lab_pin.sym} 3170 1170 0 0 {name=l361 sig_type=std_logic lab=tokm}
C {lab_pin.sym} 3130 1200 0 0 {name=l362 sig_type=std_logic lab=par}
C {lab_pin.sym} 3170 1230 0 0 {name=l363 sig_type=std_logic lab=uf_q}
C {lab_pin.sym} 3170 1200 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 3150 1100 0 0 {name=Ntokbp model=pmos_rvt nfin=2}
C {lab_pin.sym} 3170 1070 0 0 {name=l365 sig_type=std_logic lab=tokm}
C {lab_pin.sym} 3130 1100 0 0 {name=l366 sig_type=std_logic lab=parb}
C {lab_pin.sym} 3170 1130 0 0 {name=l367 sig_type=std_logic lab=uf_q}
C {lab_pin.sym} 3170 1100 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 3300 1200 0 0 {name=Ntok1n model=nmos_rvt nfin=2}
C {lab_pin.sym} 3320 1170 0 0 {name=l369 sig_type=std_logic lab=tok_n}
C {lab_pin.sym} 3280 1200 0 0 {name=l370 sig_type=std_logic lab=tokm}
C {lab_pin.sym} 3320 1230 0 0 {name=l371 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 1200 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 3300 1100 0 0 {name=Ntok1p model=pmos_rvt nfin=2}
C {lab_pin.sym} 3320 1070 0 0 {name=l373 sig_type=std_logic lab=tok_n}
C {lab_pin.sym} 3280 1100 0 0 {name=l374 sig_type=std_logic lab=tokm}
C {lab_pin.sym} 3320 1130 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 1100 0 0 {name=l376 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 3450 1200 0 0 {name=Ntok2n model=nmos_rvt nfin=6}
C {lab_pin.sym} 3470 1170 0 0 {name=l377 sig_type=std_logic lab=tok}
C {lab_pin.sym} 3430 1200 0 0 {name=l378 sig_type=std_logic lab=tok_n}
C {lab_pin.sym} 3470 1230 0 0 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3470 1200 0 0 {name=l380 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 3450 1100 0 0 {name=Ntok2p model=pmos_rvt nfin=6}
C {lab_pin.sym} 3470 1070 0 0 {name=l381 sig_type=std_logic lab=tok}
C {lab_pin.sym} 3430 1100 0 0 {name=l382 sig_type=std_logic lab=tok_n}
C {lab_pin.sym} 3470 1130 0 0 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3470 1100 0 0 {name=l384 sig_type=std_logic lab=vdd}
T {tok keys the code loads of the line to one edge. It is upd, a fixed delay after a rising edge of ck, when par is low (the changing coarse unit is even), and upd retimed to the next falling edge of ck (uf_q) when par is high. Either way it follows the edge half a period before the one after which the changing unit and the fine register load.} 2500 900 0 0 0.2 0.2 {}
T {2-fin mux and first inverter, 6-fin driver as for upd: tok drives the coarse cell's 6-fin buffer and the fine register's sample gate} 2500 940 0 0 0.2 0.2 {}
