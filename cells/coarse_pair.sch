v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_fin lab=fin}
C {opin.sym} -400 40 0 0 {name=p_rout lab=rout}
C {ipin.sym} -400 80 0 0 {name=p_hgt lab=hgt}
C {ipin.sym} -400 120 0 0 {name=p_hgto lab=hgto}
C {ipin.sym} -400 160 0 0 {name=p_heq lab=heq}
C {ipin.sym} -400 200 0 0 {name=p_le lab=le}
C {ipin.sym} -400 240 0 0 {name=p_lo lab=lo}
C {ipin.sym} -400 280 0 0 {name=p_tok lab=tok}
C {ipin.sym} -400 320 0 0 {name=p_srch lab=srch}
C {ipin.sym} -400 600 0 0 {name=p_srchb lab=srchb}
C {opin.sym} -400 360 0 0 {name=p_fout lab=fout}
C {ipin.sym} -400 400 0 0 {name=p_rin lab=rin}
C {ipin.sym} -400 520 0 0 {name=p_prev lab=prev}
C {opin.sym} -400 560 0 0 {name=p_to_code lab=to_code}
C {iopin.sym} -400 440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p_vss lab=vss}
T {Forward, turn, return and dummy NAND2 of 32 fins. The fin count holds the
rise and fall mismatch of the 96 stages at code 47 inside the duty budget: with 16 fins the duty
bench gave a sigma of 1.69 points at ss over 40 seeds and 1.86 over 10, against about 1.5 for the rows.
The dummy gives each return node the same two-gate load as a forward node.} 0 -260 0 0 0.25 0.25 {}
C {devices/pfet.sym} 0 0 0 0 {name=NFEp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fo}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fin}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 90 0 0 {name=NFEp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=fo}
C {lab_pin.sym} -20 90 0 0 {name=l6 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 20 120 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 90 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 180 0 0 {name=NFEn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 20 150 0 0 {name=l9 sig_type=std_logic lab=fo}
C {lab_pin.sym} -20 180 0 0 {name=l10 sig_type=std_logic lab=fin}
C {lab_pin.sym} 20 210 0 0 {name=l11 sig_type=std_logic lab=FE_x}
C {lab_pin.sym} 20 180 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 270 0 0 {name=NFEn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 20 240 0 0 {name=l13 sig_type=std_logic lab=FE_x}
C {lab_pin.sym} -20 270 0 0 {name=l14 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 20 300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 200 0 0 0 {name=NTEp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=te}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=fin}
C {lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 200 90 0 0 {name=NTEp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 220 60 0 0 {name=l21 sig_type=std_logic lab=te}
C {lab_pin.sym} 180 90 0 0 {name=l22 sig_type=std_logic lab=ste}
C {lab_pin.sym} 220 120 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 90 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 200 180 0 0 {name=NTEn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 220 150 0 0 {name=l25 sig_type=std_logic lab=te}
C {lab_pin.sym} 180 180 0 0 {name=l26 sig_type=std_logic lab=fin}
C {lab_pin.sym} 220 210 0 0 {name=l27 sig_type=std_logic lab=TE_x}
C {lab_pin.sym} 220 180 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 200 270 0 0 {name=NTEn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 220 240 0 0 {name=l29 sig_type=std_logic lab=TE_x}
C {lab_pin.sym} 180 270 0 0 {name=l30 sig_type=std_logic lab=ste}
C {lab_pin.sym} 220 300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 400 0 0 0 {name=NREp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=rout}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=ro}
C {lab_pin.sym} 420 30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 400 90 0 0 {name=NREp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 420 60 0 0 {name=l37 sig_type=std_logic lab=rout}
C {lab_pin.sym} 380 90 0 0 {name=l38 sig_type=std_logic lab=te}
C {lab_pin.sym} 420 120 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 90 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 400 180 0 0 {name=NREn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 420 150 0 0 {name=l41 sig_type=std_logic lab=rout}
C {lab_pin.sym} 380 180 0 0 {name=l42 sig_type=std_logic lab=ro}
C {lab_pin.sym} 420 210 0 0 {name=l43 sig_type=std_logic lab=RE_x}
C {lab_pin.sym} 420 180 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 400 270 0 0 {name=NREn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 420 240 0 0 {name=l45 sig_type=std_logic lab=RE_x}
C {lab_pin.sym} 380 270 0 0 {name=l46 sig_type=std_logic lab=te}
C {lab_pin.sym} 420 300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 600 0 0 0 {name=NDEp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 620 -30 0 0 {name=l49 sig_type=std_logic lab=dume}
C {lab_pin.sym} 580 0 0 0 {name=l50 sig_type=std_logic lab=rout}
C {lab_pin.sym} 620 30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 90 0 0 {name=NDEp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 620 60 0 0 {name=l53 sig_type=std_logic lab=dume}
C {lab_pin.sym} 580 90 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 120 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 90 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 600 180 0 0 {name=NDEn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 620 150 0 0 {name=l57 sig_type=std_logic lab=dume}
C {lab_pin.sym} 580 180 0 0 {name=l58 sig_type=std_logic lab=rout}
C {lab_pin.sym} 620 210 0 0 {name=l59 sig_type=std_logic lab=DE_x}
C {lab_pin.sym} 620 180 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 270 0 0 {name=NDEn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 620 240 0 0 {name=l61 sig_type=std_logic lab=DE_x}
C {lab_pin.sym} 580 270 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 800 0 0 0 {name=NFOp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 820 -30 0 0 {name=l65 sig_type=std_logic lab=fout}
C {lab_pin.sym} 780 0 0 0 {name=l66 sig_type=std_logic lab=fo}
C {lab_pin.sym} 820 30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 800 90 0 0 {name=NFOp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 820 60 0 0 {name=l69 sig_type=std_logic lab=fout}
C {lab_pin.sym} 780 90 0 0 {name=l70 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 820 120 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 90 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 800 180 0 0 {name=NFOn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 820 150 0 0 {name=l73 sig_type=std_logic lab=fout}
C {lab_pin.sym} 780 180 0 0 {name=l74 sig_type=std_logic lab=fo}
C {lab_pin.sym} 820 210 0 0 {name=l75 sig_type=std_logic lab=FO_x}
C {lab_pin.sym} 820 180 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 800 270 0 0 {name=NFOn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 820 240 0 0 {name=l77 sig_type=std_logic lab=FO_x}
C {lab_pin.sym} 780 270 0 0 {name=l78 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 820 300 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1000 0 0 0 {name=NTOp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1020 -30 0 0 {name=l81 sig_type=std_logic lab=to}
C {lab_pin.sym} 980 0 0 0 {name=l82 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1020 30 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1000 90 0 0 {name=NTOp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1020 60 0 0 {name=l85 sig_type=std_logic lab=to}
C {lab_pin.sym} 980 90 0 0 {name=l86 sig_type=std_logic lab=sto}
C {lab_pin.sym} 1020 120 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 90 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1000 180 0 0 {name=NTOn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1020 150 0 0 {name=l89 sig_type=std_logic lab=to}
C {lab_pin.sym} 980 180 0 0 {name=l90 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1020 210 0 0 {name=l91 sig_type=std_logic lab=TO_x}
C {lab_pin.sym} 1020 180 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1000 270 0 0 {name=NTOn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1020 240 0 0 {name=l93 sig_type=std_logic lab=TO_x}
C {lab_pin.sym} 980 270 0 0 {name=l94 sig_type=std_logic lab=sto}
C {lab_pin.sym} 1020 300 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1200 0 0 0 {name=NROp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1220 -30 0 0 {name=l97 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1180 0 0 0 {name=l98 sig_type=std_logic lab=rin}
C {lab_pin.sym} 1220 30 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1200 90 0 0 {name=NROp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1220 60 0 0 {name=l101 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1180 90 0 0 {name=l102 sig_type=std_logic lab=to}
C {lab_pin.sym} 1220 120 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 90 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1200 180 0 0 {name=NROn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1220 150 0 0 {name=l105 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1180 180 0 0 {name=l106 sig_type=std_logic lab=rin}
C {lab_pin.sym} 1220 210 0 0 {name=l107 sig_type=std_logic lab=RO_x}
C {lab_pin.sym} 1220 180 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1200 270 0 0 {name=NROn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1220 240 0 0 {name=l109 sig_type=std_logic lab=RO_x}
C {lab_pin.sym} 1180 270 0 0 {name=l110 sig_type=std_logic lab=to}
C {lab_pin.sym} 1220 300 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1400 0 0 0 {name=NDOp1 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1420 -30 0 0 {name=l113 sig_type=std_logic lab=dumo}
C {lab_pin.sym} 1380 0 0 0 {name=l114 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1420 30 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1400 90 0 0 {name=NDOp2 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1420 60 0 0 {name=l117 sig_type=std_logic lab=dumo}
C {lab_pin.sym} 1380 90 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 120 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 90 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1400 180 0 0 {name=NDOn1 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1420 150 0 0 {name=l121 sig_type=std_logic lab=dumo}
C {lab_pin.sym} 1380 180 0 0 {name=l122 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1420 210 0 0 {name=l123 sig_type=std_logic lab=DO_x}
C {lab_pin.sym} 1420 180 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1400 270 0 0 {name=NDOn2 model=nmos_rvt nfin=32}
C {lab_pin.sym} 1420 240 0 0 {name=l125 sig_type=std_logic lab=DO_x}
C {lab_pin.sym} 1380 270 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l128 sig_type=std_logic lab=vss}
T {Even unit select, open while upd is high and fin is low. A low forward input
holds the forward and turn outputs high, so both selects may change together.
It is also open whatever fin is when the code turns the line before this unit (prev,
the previous odd unit's to_code, is low). Such a unit is off the path, and without this
it keeps a stale select that makes a later lengthening jump settle as slowly as the line.} 0 440 0 0 0.25 0.25 {}
C {devices/pfet.sym} 0 560 0 0 {name=NAEp1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 530 0 0 {name=l129 sig_type=std_logic lab=AE_x}
C {lab_pin.sym} -20 560 0 0 {name=l130 sig_type=std_logic lab=hgt}
C {lab_pin.sym} 20 590 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 650 0 0 {name=NAEp2 model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 620 0 0 {name=l133 sig_type=std_logic lab=tbe}
C {lab_pin.sym} -20 650 0 0 {name=l134 sig_type=std_logic lab=heq}
C {lab_pin.sym} 20 680 0 0 {name=l135 sig_type=std_logic lab=AE_x}
C {lab_pin.sym} 20 650 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 0 740 0 0 {name=NAEp3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 20 710 0 0 {name=l137 sig_type=std_logic lab=tbe}
C {lab_pin.sym} -20 740 0 0 {name=l138 sig_type=std_logic lab=le}
C {lab_pin.sym} 20 770 0 0 {name=l139 sig_type=std_logic lab=AE_x}
C {lab_pin.sym} 20 740 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 0 830 0 0 {name=NAEn1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 800 0 0 {name=l141 sig_type=std_logic lab=tbe}
C {lab_pin.sym} -20 830 0 0 {name=l142 sig_type=std_logic lab=hgt}
C {lab_pin.sym} 20 860 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 920 0 0 {name=NAEn2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 890 0 0 {name=l145 sig_type=std_logic lab=tbe}
C {lab_pin.sym} -20 920 0 0 {name=l146 sig_type=std_logic lab=heq}
C {lab_pin.sym} 20 950 0 0 {name=l147 sig_type=std_logic lab=AE_y}
C {lab_pin.sym} 20 920 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 1010 0 0 {name=NAEn3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 20 980 0 0 {name=l149 sig_type=std_logic lab=AE_y}
C {lab_pin.sym} -20 1010 0 0 {name=l150 sig_type=std_logic lab=le}
C {lab_pin.sym} 20 1040 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1010 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 200 560 0 0 {name=NGEp1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 220 530 0 0 {name=l153 sig_type=std_logic lab=GE_x}
C {lab_pin.sym} 180 560 0 0 {name=l154 sig_type=std_logic lab=mbe}
C {lab_pin.sym} 220 590 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 560 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 200 650 0 0 {name=NGEp2 model=pmos_rvt nfin=3}
C {lab_pin.sym} 220 620 0 0 {name=l157 sig_type=std_logic lab=ene}
C {lab_pin.sym} 180 650 0 0 {name=l158 sig_type=std_logic lab=fin}
C {lab_pin.sym} 220 680 0 0 {name=l159 sig_type=std_logic lab=GE_x}
C {lab_pin.sym} 220 650 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 200 740 0 0 {name=NGEn1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 220 710 0 0 {name=l161 sig_type=std_logic lab=ene}
C {lab_pin.sym} 180 740 0 0 {name=l162 sig_type=std_logic lab=mbe}
C {lab_pin.sym} 220 770 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 740 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 200 830 0 0 {name=NGEn2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 220 800 0 0 {name=l165 sig_type=std_logic lab=ene}
C {lab_pin.sym} 180 830 0 0 {name=l166 sig_type=std_logic lab=fin}
C {lab_pin.sym} 220 860 0 0 {name=l167 sig_type=std_logic lab=GE_y}
C {lab_pin.sym} 220 830 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 400 560 0 0 {name=NIEp model=pmos_rvt nfin=3}
C {lab_pin.sym} 420 530 0 0 {name=l169 sig_type=std_logic lab=eneb}
C {lab_pin.sym} 380 560 0 0 {name=l170 sig_type=std_logic lab=ene}
C {lab_pin.sym} 420 590 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 560 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 400 650 0 0 {name=NIEn model=nmos_rvt nfin=3}
C {lab_pin.sym} 420 620 0 0 {name=l173 sig_type=std_logic lab=eneb}
C {lab_pin.sym} 380 650 0 0 {name=l174 sig_type=std_logic lab=ene}
C {lab_pin.sym} 420 680 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 650 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 560 0 0 {name=NLEtn model=nmos_rvt nfin=2}
C {lab_pin.sym} 620 530 0 0 {name=l177 sig_type=std_logic lab=LE_s}
C {lab_pin.sym} 580 560 0 0 {name=l178 sig_type=std_logic lab=ene}
C {lab_pin.sym} 620 590 0 0 {name=l179 sig_type=std_logic lab=tbe}
C {lab_pin.sym} 620 560 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 600 650 0 0 {name=NLEtp model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 620 0 0 {name=l181 sig_type=std_logic lab=LE_s}
C {lab_pin.sym} 580 650 0 0 {name=l182 sig_type=std_logic lab=eneb}
C {lab_pin.sym} 620 680 0 0 {name=l183 sig_type=std_logic lab=tbe}
C {lab_pin.sym} 620 650 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 740 0 0 {name=NLEqp model=pmos_rvt nfin=8}
C {lab_pin.sym} 620 710 0 0 {name=l185 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 580 740 0 0 {name=l186 sig_type=std_logic lab=LE_s}
C {lab_pin.sym} 620 770 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 740 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 600 830 0 0 {name=NLEqn model=nmos_rvt nfin=8}
C {lab_pin.sym} 620 800 0 0 {name=l189 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 580 830 0 0 {name=l190 sig_type=std_logic lab=LE_s}
C {lab_pin.sym} 620 860 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 830 0 0 {name=l192 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 600 920 0 0 {name=NLEfp1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 890 0 0 {name=l193 sig_type=std_logic lab=LE_fp}
C {lab_pin.sym} 580 920 0 0 {name=l194 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 620 950 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 920 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 600 1010 0 0 {name=NLEfp2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 620 980 0 0 {name=l197 sig_type=std_logic lab=LE_s}
C {lab_pin.sym} 580 1010 0 0 {name=l198 sig_type=std_logic lab=ene}
C {lab_pin.sym} 620 1040 0 0 {name=l199 sig_type=std_logic lab=LE_fp}
C {lab_pin.sym} 620 1010 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 600 1100 0 0 {name=NLEfn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 1070 0 0 {name=l201 sig_type=std_logic lab=LE_s}
C {lab_pin.sym} 580 1100 0 0 {name=l202 sig_type=std_logic lab=eneb}
C {lab_pin.sym} 620 1130 0 0 {name=l203 sig_type=std_logic lab=LE_fn}
C {lab_pin.sym} 620 1100 0 0 {name=l204 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 600 1190 0 0 {name=NLEfn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 1160 0 0 {name=l205 sig_type=std_logic lab=LE_fn}
C {lab_pin.sym} 580 1190 0 0 {name=l206 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 620 1220 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1190 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 800 560 0 0 {name=NSEp model=pmos_rvt nfin=8}
C {lab_pin.sym} 820 530 0 0 {name=l209 sig_type=std_logic lab=ste}
C {lab_pin.sym} 780 560 0 0 {name=l210 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 820 590 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 560 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 800 650 0 0 {name=NSEn model=nmos_rvt nfin=8}
C {lab_pin.sym} 820 620 0 0 {name=l213 sig_type=std_logic lab=ste}
C {lab_pin.sym} 780 650 0 0 {name=l214 sig_type=std_logic lab=sfe}
C {lab_pin.sym} 820 680 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 650 0 0 {name=l216 sig_type=std_logic lab=vss}
T {Odd unit selects. While fo is low either select may change. While fo is high the
forward select falls only after the turn select is high, and the turn select falls
only after rin has settled low. A code jump with the line idle then sends no false pulse.} 800 440 0 0 0.25 0.25 {}
C {devices/pfet.sym} 1000 560 0 0 {name=NAOp1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1020 530 0 0 {name=l217 sig_type=std_logic lab=AO_x}
C {lab_pin.sym} 980 560 0 0 {name=l218 sig_type=std_logic lab=hgto}
C {lab_pin.sym} 1020 590 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 560 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1000 650 0 0 {name=NAOp2 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1020 620 0 0 {name=l221 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 980 650 0 0 {name=l222 sig_type=std_logic lab=heq}
C {lab_pin.sym} 1020 680 0 0 {name=l223 sig_type=std_logic lab=AO_x}
C {lab_pin.sym} 1020 650 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1000 740 0 0 {name=NAOp3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1020 710 0 0 {name=l225 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 980 740 0 0 {name=l226 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1020 770 0 0 {name=l227 sig_type=std_logic lab=AO_x}
C {lab_pin.sym} 1020 740 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1000 830 0 0 {name=NAOn1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1020 800 0 0 {name=l229 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 980 830 0 0 {name=l230 sig_type=std_logic lab=hgto}
C {lab_pin.sym} 1020 860 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 830 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1000 920 0 0 {name=NAOn2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1020 890 0 0 {name=l233 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 980 920 0 0 {name=l234 sig_type=std_logic lab=heq}
C {lab_pin.sym} 1020 950 0 0 {name=l235 sig_type=std_logic lab=AO_y}
C {lab_pin.sym} 1020 920 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1000 1010 0 0 {name=NAOn3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1020 980 0 0 {name=l237 sig_type=std_logic lab=AO_y}
C {lab_pin.sym} 980 1010 0 0 {name=l238 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1020 1040 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1010 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1200 560 0 0 {name=NITp model=pmos_rvt nfin=3}
C {lab_pin.sym} 1220 530 0 0 {name=l241 sig_type=std_logic lab=to_code}
C {lab_pin.sym} 1180 560 0 0 {name=l242 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 1220 590 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 560 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1200 650 0 0 {name=NITn model=nmos_rvt nfin=3}
C {lab_pin.sym} 1220 620 0 0 {name=l245 sig_type=std_logic lab=to_code}
C {lab_pin.sym} 1180 650 0 0 {name=l246 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 1220 680 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 650 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1400 560 0 0 {name=NIBp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1420 530 0 0 {name=l249 sig_type=std_logic lab=fob}
C {lab_pin.sym} 1380 560 0 0 {name=l250 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1420 590 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 560 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1400 650 0 0 {name=NIBn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1420 620 0 0 {name=l253 sig_type=std_logic lab=fob}
C {lab_pin.sym} 1380 650 0 0 {name=l254 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1420 680 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 650 0 0 {name=l256 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1600 560 0 0 {name=NGFp1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1620 530 0 0 {name=l257 sig_type=std_logic lab=efb}
C {lab_pin.sym} 1580 560 0 0 {name=l258 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1620 590 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 560 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1600 650 0 0 {name=NGFp2 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1620 620 0 0 {name=l261 sig_type=std_logic lab=GF_x}
C {lab_pin.sym} 1580 650 0 0 {name=l262 sig_type=std_logic lab=fob}
C {lab_pin.sym} 1620 680 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 650 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1600 740 0 0 {name=NGFp3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1620 710 0 0 {name=l265 sig_type=std_logic lab=GF_y}
C {lab_pin.sym} 1580 740 0 0 {name=l266 sig_type=std_logic lab=to_code}
C {lab_pin.sym} 1620 770 0 0 {name=l267 sig_type=std_logic lab=GF_x}
C {lab_pin.sym} 1620 740 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1600 830 0 0 {name=NGFp4 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1620 800 0 0 {name=l269 sig_type=std_logic lab=efb}
C {lab_pin.sym} 1580 830 0 0 {name=l270 sig_type=std_logic lab=sto}
C {lab_pin.sym} 1620 860 0 0 {name=l271 sig_type=std_logic lab=GF_y}
C {lab_pin.sym} 1620 830 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1600 920 0 0 {name=NGFn1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1620 890 0 0 {name=l273 sig_type=std_logic lab=efb}
C {lab_pin.sym} 1580 920 0 0 {name=l274 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1620 950 0 0 {name=l275 sig_type=std_logic lab=GF_z}
C {lab_pin.sym} 1620 920 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1600 1010 0 0 {name=NGFn2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1620 980 0 0 {name=l277 sig_type=std_logic lab=GF_z}
C {lab_pin.sym} 1580 1010 0 0 {name=l278 sig_type=std_logic lab=fob}
C {lab_pin.sym} 1620 1040 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1010 0 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1600 1100 0 0 {name=NGFn3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1620 1070 0 0 {name=l281 sig_type=std_logic lab=GF_z}
C {lab_pin.sym} 1580 1100 0 0 {name=l282 sig_type=std_logic lab=to_code}
C {lab_pin.sym} 1620 1130 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1600 1190 0 0 {name=NGFn4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1620 1160 0 0 {name=l285 sig_type=std_logic lab=GF_z}
C {lab_pin.sym} 1580 1190 0 0 {name=l286 sig_type=std_logic lab=sto}
C {lab_pin.sym} 1620 1220 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1190 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1800 560 0 0 {name=NIFp model=pmos_rvt nfin=3}
C {lab_pin.sym} 1820 530 0 0 {name=l289 sig_type=std_logic lab=ef}
C {lab_pin.sym} 1780 560 0 0 {name=l290 sig_type=std_logic lab=efb}
C {lab_pin.sym} 1820 590 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 560 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1800 650 0 0 {name=NIFn model=nmos_rvt nfin=3}
C {lab_pin.sym} 1820 620 0 0 {name=l293 sig_type=std_logic lab=ef}
C {lab_pin.sym} 1780 650 0 0 {name=l294 sig_type=std_logic lab=efb}
C {lab_pin.sym} 1820 680 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 650 0 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2000 560 0 0 {name=NLFtn model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 530 0 0 {name=l297 sig_type=std_logic lab=LF_s}
C {lab_pin.sym} 1980 560 0 0 {name=l298 sig_type=std_logic lab=ef}
C {lab_pin.sym} 2020 590 0 0 {name=l299 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 2020 560 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2000 650 0 0 {name=NLFtp model=pmos_rvt nfin=2}
C {lab_pin.sym} 2020 620 0 0 {name=l301 sig_type=std_logic lab=LF_s}
C {lab_pin.sym} 1980 650 0 0 {name=l302 sig_type=std_logic lab=efb}
C {lab_pin.sym} 2020 680 0 0 {name=l303 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 2020 650 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2000 740 0 0 {name=NLFqp model=pmos_rvt nfin=8}
C {lab_pin.sym} 2020 710 0 0 {name=l305 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 1980 740 0 0 {name=l306 sig_type=std_logic lab=LF_s}
C {lab_pin.sym} 2020 770 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 740 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2000 830 0 0 {name=NLFqn model=nmos_rvt nfin=8}
C {lab_pin.sym} 2020 800 0 0 {name=l309 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 1980 830 0 0 {name=l310 sig_type=std_logic lab=LF_s}
C {lab_pin.sym} 2020 860 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 830 0 0 {name=l312 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2000 920 0 0 {name=NLFfp1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 890 0 0 {name=l313 sig_type=std_logic lab=LF_fp}
C {lab_pin.sym} 1980 920 0 0 {name=l314 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 2020 950 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 920 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2000 1010 0 0 {name=NLFfp2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 980 0 0 {name=l317 sig_type=std_logic lab=LF_s}
C {lab_pin.sym} 1980 1010 0 0 {name=l318 sig_type=std_logic lab=ef}
C {lab_pin.sym} 2020 1040 0 0 {name=l319 sig_type=std_logic lab=LF_fp}
C {lab_pin.sym} 2020 1010 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2000 1100 0 0 {name=NLFfn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 1070 0 0 {name=l321 sig_type=std_logic lab=LF_s}
C {lab_pin.sym} 1980 1100 0 0 {name=l322 sig_type=std_logic lab=efb}
C {lab_pin.sym} 2020 1130 0 0 {name=l323 sig_type=std_logic lab=LF_fn}
C {lab_pin.sym} 2020 1100 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2000 1190 0 0 {name=NLFfn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 1160 0 0 {name=l325 sig_type=std_logic lab=LF_fn}
C {lab_pin.sym} 1980 1190 0 0 {name=l326 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 2020 1220 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1190 0 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2200 560 0 0 {name=NIRp model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 530 0 0 {name=l329 sig_type=std_logic lab=rinb}
C {lab_pin.sym} 2180 560 0 0 {name=l330 sig_type=std_logic lab=rin}
C {lab_pin.sym} 2220 590 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 560 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2200 650 0 0 {name=NIRn model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 620 0 0 {name=l333 sig_type=std_logic lab=rinb}
C {lab_pin.sym} 2180 650 0 0 {name=l334 sig_type=std_logic lab=rin}
C {lab_pin.sym} 2220 680 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 650 0 0 {name=l336 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2400 560 0 0 {name=NGTp1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 2420 530 0 0 {name=l337 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2380 560 0 0 {name=l338 sig_type=std_logic lab=mg}
C {lab_pin.sym} 2420 590 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 560 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2400 650 0 0 {name=NGTp2 model=pmos_rvt nfin=3}
C {lab_pin.sym} 2420 620 0 0 {name=l341 sig_type=std_logic lab=GT_x}
C {lab_pin.sym} 2380 650 0 0 {name=l342 sig_type=std_logic lab=fob}
C {lab_pin.sym} 2420 680 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 650 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2400 740 0 0 {name=NGTp3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 2420 710 0 0 {name=l345 sig_type=std_logic lab=GT_y}
C {lab_pin.sym} 2380 740 0 0 {name=l346 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 2420 770 0 0 {name=l347 sig_type=std_logic lab=GT_x}
C {lab_pin.sym} 2420 740 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2400 830 0 0 {name=NGTp4 model=pmos_rvt nfin=3}
C {lab_pin.sym} 2420 800 0 0 {name=l349 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2380 830 0 0 {name=l350 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 2420 860 0 0 {name=l351 sig_type=std_logic lab=GT_y}
C {lab_pin.sym} 2420 830 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2400 920 0 0 {name=NGTp5 model=pmos_rvt nfin=3}
C {lab_pin.sym} 2420 890 0 0 {name=l353 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2380 920 0 0 {name=l354 sig_type=std_logic lab=rinb}
C {lab_pin.sym} 2420 950 0 0 {name=l355 sig_type=std_logic lab=GT_y}
C {lab_pin.sym} 2420 920 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2400 1010 0 0 {name=NGTn1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2420 980 0 0 {name=l357 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2380 1010 0 0 {name=l358 sig_type=std_logic lab=mg}
C {lab_pin.sym} 2420 1040 0 0 {name=l359 sig_type=std_logic lab=GT_z}
C {lab_pin.sym} 2420 1010 0 0 {name=l360 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2400 1100 0 0 {name=NGTn2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2420 1070 0 0 {name=l361 sig_type=std_logic lab=GT_z}
C {lab_pin.sym} 2380 1100 0 0 {name=l362 sig_type=std_logic lab=fob}
C {lab_pin.sym} 2420 1130 0 0 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1100 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2400 1190 0 0 {name=NGTn3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2420 1160 0 0 {name=l365 sig_type=std_logic lab=GT_z}
C {lab_pin.sym} 2380 1190 0 0 {name=l366 sig_type=std_logic lab=tbo}
C {lab_pin.sym} 2420 1220 0 0 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1190 0 0 {name=l368 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2400 1280 0 0 {name=NGTn4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2420 1250 0 0 {name=l369 sig_type=std_logic lab=GT_z}
C {lab_pin.sym} 2380 1280 0 0 {name=l370 sig_type=std_logic lab=sfo}
C {lab_pin.sym} 2420 1310 0 0 {name=l371 sig_type=std_logic lab=GT_w}
C {lab_pin.sym} 2420 1280 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2400 1370 0 0 {name=NGTn5 model=nmos_rvt nfin=3}
C {lab_pin.sym} 2420 1340 0 0 {name=l373 sig_type=std_logic lab=GT_w}
C {lab_pin.sym} 2380 1370 0 0 {name=l374 sig_type=std_logic lab=rinb}
C {lab_pin.sym} 2420 1400 0 0 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1370 0 0 {name=l376 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2600 560 0 0 {name=NISp model=pmos_rvt nfin=3}
C {lab_pin.sym} 2620 530 0 0 {name=l377 sig_type=std_logic lab=et}
C {lab_pin.sym} 2580 560 0 0 {name=l378 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2620 590 0 0 {name=l379 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 560 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2600 650 0 0 {name=NISn model=nmos_rvt nfin=3}
C {lab_pin.sym} 2620 620 0 0 {name=l381 sig_type=std_logic lab=et}
C {lab_pin.sym} 2580 650 0 0 {name=l382 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2620 680 0 0 {name=l383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 650 0 0 {name=l384 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2800 560 0 0 {name=NLTtn model=nmos_rvt nfin=2}
C {lab_pin.sym} 2820 530 0 0 {name=l385 sig_type=std_logic lab=LT_s}
C {lab_pin.sym} 2780 560 0 0 {name=l386 sig_type=std_logic lab=et}
C {lab_pin.sym} 2820 590 0 0 {name=l387 sig_type=std_logic lab=to_code}
C {lab_pin.sym} 2820 560 0 0 {name=l388 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2800 650 0 0 {name=NLTtp model=pmos_rvt nfin=2}
C {lab_pin.sym} 2820 620 0 0 {name=l389 sig_type=std_logic lab=LT_s}
C {lab_pin.sym} 2780 650 0 0 {name=l390 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2820 680 0 0 {name=l391 sig_type=std_logic lab=to_code}
C {lab_pin.sym} 2820 650 0 0 {name=l392 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2800 740 0 0 {name=NLTqp model=pmos_rvt nfin=8}
C {lab_pin.sym} 2820 710 0 0 {name=l393 sig_type=std_logic lab=sto}
C {lab_pin.sym} 2780 740 0 0 {name=l394 sig_type=std_logic lab=LT_s}
C {lab_pin.sym} 2820 770 0 0 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 740 0 0 {name=l396 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2800 830 0 0 {name=NLTqn model=nmos_rvt nfin=8}
C {lab_pin.sym} 2820 800 0 0 {name=l397 sig_type=std_logic lab=sto}
C {lab_pin.sym} 2780 830 0 0 {name=l398 sig_type=std_logic lab=LT_s}
C {lab_pin.sym} 2820 860 0 0 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 830 0 0 {name=l400 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 2800 920 0 0 {name=NLTfp1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2820 890 0 0 {name=l401 sig_type=std_logic lab=LT_fp}
C {lab_pin.sym} 2780 920 0 0 {name=l402 sig_type=std_logic lab=sto}
C {lab_pin.sym} 2820 950 0 0 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 920 0 0 {name=l404 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 2800 1010 0 0 {name=NLTfp2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2820 980 0 0 {name=l405 sig_type=std_logic lab=LT_s}
C {lab_pin.sym} 2780 1010 0 0 {name=l406 sig_type=std_logic lab=et}
C {lab_pin.sym} 2820 1040 0 0 {name=l407 sig_type=std_logic lab=LT_fp}
C {lab_pin.sym} 2820 1010 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 2800 1100 0 0 {name=NLTfn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2820 1070 0 0 {name=l409 sig_type=std_logic lab=LT_s}
C {lab_pin.sym} 2780 1100 0 0 {name=l410 sig_type=std_logic lab=etb}
C {lab_pin.sym} 2820 1130 0 0 {name=l411 sig_type=std_logic lab=LT_fn}
C {lab_pin.sym} 2820 1100 0 0 {name=l412 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 2800 1190 0 0 {name=NLTfn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2820 1160 0 0 {name=l413 sig_type=std_logic lab=LT_fn}
C {lab_pin.sym} 2780 1190 0 0 {name=l414 sig_type=std_logic lab=sto}
C {lab_pin.sym} 2820 1220 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1190 0 0 {name=l416 sig_type=std_logic lab=vss}
T {Select drivers of 8 fins for the 32+32 fin lattice inputs, fed through 2-fin latch gates.
A search load must run from upd through fout, rout, rin and et to sto while upd is high,
so the enables and the unit decode have 3 fins. The keepers stay at 1 fin.
The inverters on fo and rin have 1 fin to keep their load on the lattice small.} 0 1400 0 0 0.25 0.25 {}
C {devices/pfet.sym} 200 920 0 0 {name=NGEp3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 220 890 0 0 {name=l901 sig_type=std_logic lab=ene}
C {lab_pin.sym} 180 920 0 0 {name=l902 sig_type=std_logic lab=prev}
C {lab_pin.sym} 220 950 0 0 {name=l903 sig_type=std_logic lab=GE_x}
C {lab_pin.sym} 220 920 0 0 {name=l904 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 200 1010 0 0 {name=NGEn3 model=nmos_rvt nfin=3}
C {lab_pin.sym} 220 980 0 0 {name=l905 sig_type=std_logic lab=GE_y}
C {lab_pin.sym} 180 1010 0 0 {name=l906 sig_type=std_logic lab=prev}
C {lab_pin.sym} 220 1040 0 0 {name=l907 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1010 0 0 {name=l908 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 0 1800 0 0 {name=NKEtn model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l909 sig_type=std_logic lab=mbe}
C {lab_pin.sym} -20 1800 0 0 {name=l910 sig_type=std_logic lab=tok}
C {lab_pin.sym} 20 1830 0 0 {name=l911 sig_type=std_logic lab=KE_x}
C {lab_pin.sym} 20 1800 0 0 {name=l912 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 150 1900 0 0 {name=NKEfn model=nmos_rvt nfin=1}
C {lab_pin.sym} 170 1870 0 0 {name=l913 sig_type=std_logic lab=KE_x}
C {lab_pin.sym} 130 1900 0 0 {name=l914 sig_type=std_logic lab=fin}
C {lab_pin.sym} 170 1930 0 0 {name=l915 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 1900 0 0 {name=l916 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 300 1900 0 0 {name=NKEen model=nmos_rvt nfin=1}
C {lab_pin.sym} 320 1870 0 0 {name=l917 sig_type=std_logic lab=KE_x}
C {lab_pin.sym} 280 1900 0 0 {name=l918 sig_type=std_logic lab=ene}
C {lab_pin.sym} 320 1930 0 0 {name=l919 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1900 0 0 {name=l920 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 450 1900 0 0 {name=NKEsn model=nmos_rvt nfin=1}
C {lab_pin.sym} 470 1870 0 0 {name=l921 sig_type=std_logic lab=KE_x}
C {lab_pin.sym} 430 1900 0 0 {name=l922 sig_type=std_logic lab=srch}
C {lab_pin.sym} 470 1930 0 0 {name=l923 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1900 0 0 {name=l924 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 0 1700 0 0 {name=NKEtp model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1670 0 0 {name=l925 sig_type=std_logic lab=mbe}
C {lab_pin.sym} -20 1700 0 0 {name=l926 sig_type=std_logic lab=tok}
C {lab_pin.sym} 20 1730 0 0 {name=l927 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=l928 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 150 1600 0 0 {name=NKEfp model=pmos_rvt nfin=1}
C {lab_pin.sym} 170 1570 0 0 {name=l929 sig_type=std_logic lab=KE_p1}
C {lab_pin.sym} 130 1600 0 0 {name=l930 sig_type=std_logic lab=fin}
C {lab_pin.sym} 170 1630 0 0 {name=l931 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 1600 0 0 {name=l932 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 300 1600 0 0 {name=NKEep model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1570 0 0 {name=l933 sig_type=std_logic lab=KE_p2}
C {lab_pin.sym} 280 1600 0 0 {name=l934 sig_type=std_logic lab=ene}
C {lab_pin.sym} 320 1630 0 0 {name=l935 sig_type=std_logic lab=KE_p1}
C {lab_pin.sym} 320 1600 0 0 {name=l936 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 450 1600 0 0 {name=NKEsp model=pmos_rvt nfin=1}
C {lab_pin.sym} 470 1570 0 0 {name=l937 sig_type=std_logic lab=mbe}
C {lab_pin.sym} 430 1600 0 0 {name=l938 sig_type=std_logic lab=srch}
C {lab_pin.sym} 470 1630 0 0 {name=l939 sig_type=std_logic lab=KE_p2}
C {lab_pin.sym} 470 1600 0 0 {name=l940 sig_type=std_logic lab=vdd}
T {Even unit keyed enable. mbe falls when tok is high while fin is high (the unit's busy half period) and is held through ene once fin is low, so ene opens only after the next falling edge at fin. In search the line idles, so srch stands in for fin. 2-fin tok device, the rest 1 fin: the gate adds two fin gates to fin against the 70 of the lattice and the enable.} -100 1450 0 0 0.2 0.2 {}
C {devices/nfet.sym} 800 1800 0 0 {name=NKOtn model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 1770 0 0 {name=l941 sig_type=std_logic lab=mbo}
C {lab_pin.sym} 780 1800 0 0 {name=l942 sig_type=std_logic lab=tok}
C {lab_pin.sym} 820 1830 0 0 {name=l943 sig_type=std_logic lab=KO_x}
C {lab_pin.sym} 820 1800 0 0 {name=l944 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 950 1900 0 0 {name=NKOfn model=nmos_rvt nfin=1}
C {lab_pin.sym} 970 1870 0 0 {name=l945 sig_type=std_logic lab=KO_x}
C {lab_pin.sym} 930 1900 0 0 {name=l946 sig_type=std_logic lab=fo}
C {lab_pin.sym} 970 1930 0 0 {name=l947 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 1900 0 0 {name=l948 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1100 1900 0 0 {name=NKOmn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1120 1870 0 0 {name=l949 sig_type=std_logic lab=KO_x}
C {lab_pin.sym} 1080 1900 0 0 {name=l950 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1120 1930 0 0 {name=l951 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1900 0 0 {name=l952 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1250 1900 0 0 {name=NKOsn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1270 1870 0 0 {name=l953 sig_type=std_logic lab=KO_x}
C {lab_pin.sym} 1230 1900 0 0 {name=l954 sig_type=std_logic lab=srch}
C {lab_pin.sym} 1270 1930 0 0 {name=l955 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 1900 0 0 {name=l956 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 800 1700 0 0 {name=NKOtp model=pmos_rvt nfin=1}
C {lab_pin.sym} 820 1670 0 0 {name=l957 sig_type=std_logic lab=mbo}
C {lab_pin.sym} 780 1700 0 0 {name=l958 sig_type=std_logic lab=tok}
C {lab_pin.sym} 820 1730 0 0 {name=l959 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1700 0 0 {name=l960 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 950 1600 0 0 {name=NKOfp model=pmos_rvt nfin=1}
C {lab_pin.sym} 970 1570 0 0 {name=l961 sig_type=std_logic lab=KO_p1}
C {lab_pin.sym} 930 1600 0 0 {name=l962 sig_type=std_logic lab=fo}
C {lab_pin.sym} 970 1630 0 0 {name=l963 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 1600 0 0 {name=l964 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1100 1600 0 0 {name=NKOmp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1120 1570 0 0 {name=l965 sig_type=std_logic lab=KO_p2}
C {lab_pin.sym} 1080 1600 0 0 {name=l966 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1120 1630 0 0 {name=l967 sig_type=std_logic lab=KO_p1}
C {lab_pin.sym} 1120 1600 0 0 {name=l968 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1250 1600 0 0 {name=NKOsp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1270 1570 0 0 {name=l969 sig_type=std_logic lab=mbo}
C {lab_pin.sym} 1230 1600 0 0 {name=l970 sig_type=std_logic lab=srch}
C {lab_pin.sym} 1270 1630 0 0 {name=l971 sig_type=std_logic lab=KO_p2}
C {lab_pin.sym} 1270 1600 0 0 {name=l972 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1450 1900 0 0 {name=NMGan model=nmos_rvt nfin=2}
C {lab_pin.sym} 1470 1870 0 0 {name=l973 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1430 1900 0 0 {name=l974 sig_type=std_logic lab=mbo}
C {lab_pin.sym} 1470 1930 0 0 {name=l975 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 1900 0 0 {name=l976 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1600 1900 0 0 {name=NMGbn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 1870 0 0 {name=l977 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1580 1900 0 0 {name=l978 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1620 1930 0 0 {name=l979 sig_type=std_logic lab=MG_x}
C {lab_pin.sym} 1620 1900 0 0 {name=l980 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1600 2000 0 0 {name=NMGcn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 1970 0 0 {name=l981 sig_type=std_logic lab=MG_x}
C {lab_pin.sym} 1580 2000 0 0 {name=l982 sig_type=std_logic lab=srchb}
C {lab_pin.sym} 1620 2030 0 0 {name=l983 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l984 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1450 1600 0 0 {name=NMGap model=pmos_rvt nfin=2}
C {lab_pin.sym} 1470 1570 0 0 {name=l985 sig_type=std_logic lab=MG_p}
C {lab_pin.sym} 1430 1600 0 0 {name=l986 sig_type=std_logic lab=mbo}
C {lab_pin.sym} 1470 1630 0 0 {name=l987 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 1600 0 0 {name=l988 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1600 1600 0 0 {name=NMGbp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1620 1570 0 0 {name=l989 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1580 1600 0 0 {name=l990 sig_type=std_logic lab=fo}
C {lab_pin.sym} 1620 1630 0 0 {name=l991 sig_type=std_logic lab=MG_p}
C {lab_pin.sym} 1620 1600 0 0 {name=l992 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 1750 1600 0 0 {name=NMGcp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1770 1570 0 0 {name=l993 sig_type=std_logic lab=mg}
C {lab_pin.sym} 1730 1600 0 0 {name=l994 sig_type=std_logic lab=srchb}
C {lab_pin.sym} 1770 1630 0 0 {name=l995 sig_type=std_logic lab=MG_p}
C {lab_pin.sym} 1770 1600 0 0 {name=l996 sig_type=std_logic lab=vdd}
T {Odd unit keyed enable, the same latch on fo. In tracking mg also waits for fo low, because a select written while fo is high would send an edge of its own into the lattice; in search mg is the keyed level itself and the ordered enables below keep a jump clean. mg has 2 fins for the four 3-fin enable inputs it drives.} 700 1450 0 0 0.2 0.2 {}
