v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 40 0 0 {name=p2 lab=d}
C {ipin.sym} -200 80 0 0 {name=p3 lab=strobe}
C {opin.sym} -200 120 0 0 {name=p4 lab=q}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=Npckin model=pmos_rvt nfin=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/nfet.sym} 0 100 0 0 {name=Nnckin model=nmos_rvt nfin=6}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {devices/pfet.sym} 0 300 0 0 {name=Npdin model=pmos_rvt nfin=6}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=db}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
C {devices/nfet.sym} 0 400 0 0 {name=Nndin model=nmos_rvt nfin=6}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=db}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=d}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
C {devices/pfet.sym} 200 0 0 0 {name=Npclk model=pmos_rvt nfin=8}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vdd}
C {devices/nfet.sym} 200 100 0 0 {name=Nnclk model=nmos_rvt nfin=8}
C {lab_pin.sym} 220 70 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 220 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}
C {devices/pfet.sym} 200 600 0 0 {name=Npdd1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=dd1}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=db}
C {lab_pin.sym} 220 630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l28 lab=vdd}
C {devices/nfet.sym} 200 700 0 0 {name=Nndd1 model=nmos_rvt nfin=3}
C {lab_pin.sym} 220 670 0 0 {name=l29 lab=dd1}
C {lab_pin.sym} 180 700 0 0 {name=l30 lab=db}
C {lab_pin.sym} 220 730 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l32 lab=vss}
C {devices/pfet.sym} 400 600 0 0 {name=Npdd2 model=pmos_rvt nfin=4}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=dd2}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=dd1}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l36 lab=vdd}
C {devices/nfet.sym} 400 700 0 0 {name=Nndd2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 420 670 0 0 {name=l37 lab=dd2}
C {lab_pin.sym} 380 700 0 0 {name=l38 lab=dd1}
C {lab_pin.sym} 420 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l40 lab=vss}
C {devices/pfet.sym} 200 300 0 0 {name=Npdt model=pmos_rvt nfin=16}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=dt}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=dd2}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=vdd}
C {devices/nfet.sym} 200 400 0 0 {name=Nndt model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=dt}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=dd2}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=vss}
C {devices/pfet.sym} 400 0 0 0 {name=Npcp model=pmos_rvt nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=cp}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=vdd}
C {devices/nfet.sym} 400 100 0 0 {name=Nncp model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l53 lab=cp}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 420 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l56 lab=vss}
C {devices/pfet.sym} 400 300 0 0 {name=Npcn model=pmos_rvt nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l57 lab=cn}
C {lab_pin.sym} 380 300 0 0 {name=l58 lab=cp}
C {lab_pin.sym} 420 330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l60 lab=vdd}
C {devices/nfet.sym} 400 400 0 0 {name=Nncn model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l61 lab=cn}
C {lab_pin.sym} 380 400 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 420 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l64 lab=vss}
C {devices/nfet.sym} 700 600 0 0 {name=Ntail model=nmos_rvt nfin=8}
C {lab_pin.sym} 720 570 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 680 600 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 720 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l68 lab=vss}
C {devices/nfet.sym} 600 450 0 0 {name=Ninp model=nmos_rvt nfin=4}
C {lab_pin.sym} 620 420 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 580 450 0 0 {name=l70 lab=dt}
C {lab_pin.sym} 620 480 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 620 450 0 0 {name=l72 lab=vss}
C {devices/nfet.sym} 800 450 0 0 {name=Ninn model=nmos_rvt nfin=4}
C {lab_pin.sym} 820 420 0 0 {name=l73 lab=xn}
C {lab_pin.sym} 780 450 0 0 {name=l74 lab=dd2}
C {lab_pin.sym} 820 480 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 820 450 0 0 {name=l76 lab=vss}
C {devices/nfet.sym} 500 1200 0 0 {name=Nbleedp model=nmos_rvt nfin=1}
C {lab_pin.sym} 520 1170 0 0 {name=l77 lab=xp}
C {lab_pin.sym} 480 1200 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 520 1230 0 0 {name=l79 lab=bleedp}
C {lab_pin.sym} 520 1200 0 0 {name=l80 lab=vss}
C {devices/nfet.sym} 500 1350 0 0 {name=Nbleedp2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 520 1320 0 0 {name=l81 lab=bleedp}
C {lab_pin.sym} 480 1350 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 520 1380 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 520 1350 0 0 {name=l84 lab=vss}
C {devices/nfet.sym} 900 1200 0 0 {name=Nbleedn model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 1170 0 0 {name=l85 lab=xn}
C {lab_pin.sym} 880 1200 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 920 1230 0 0 {name=l87 lab=bleedn}
C {lab_pin.sym} 920 1200 0 0 {name=l88 lab=vss}
C {devices/nfet.sym} 900 1350 0 0 {name=Nbleedn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 920 1320 0 0 {name=l89 lab=bleedn}
C {lab_pin.sym} 880 1350 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 920 1380 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 920 1350 0 0 {name=l92 lab=vss}
C {devices/nfet.sym} 600 300 0 0 {name=Nlatp model=nmos_rvt nfin=8}
C {lab_pin.sym} 620 270 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 580 300 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 620 330 0 0 {name=l95 lab=xp}
C {lab_pin.sym} 620 300 0 0 {name=l96 lab=vss}
C {devices/nfet.sym} 800 300 0 0 {name=Nlatn model=nmos_rvt nfin=8}
C {lab_pin.sym} 820 270 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 820 330 0 0 {name=l99 lab=xn}
C {lab_pin.sym} 820 300 0 0 {name=l100 lab=vss}
C {devices/pfet.sym} 600 150 0 0 {name=Nplatp model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 120 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 580 150 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 620 180 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 620 150 0 0 {name=l104 lab=vdd}
C {devices/pfet.sym} 800 150 0 0 {name=Nplatn model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 120 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 780 150 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 820 180 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 820 150 0 0 {name=l108 lab=vdd}
C {devices/pfet.sym} 1000 150 0 0 {name=Nppreop model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 120 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 980 150 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 1020 180 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 150 0 0 {name=l112 lab=vdd}
C {devices/pfet.sym} 1000 300 0 0 {name=Nppreon model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 270 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 980 300 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1020 330 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l116 lab=vdd}
C {devices/pfet.sym} 1000 450 0 0 {name=Npprexp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 420 0 0 {name=l117 lab=xp}
C {lab_pin.sym} 980 450 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 1020 480 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 450 0 0 {name=l120 lab=vdd}
C {devices/pfet.sym} 1000 600 0 0 {name=Npprexn model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l121 lab=xn}
C {lab_pin.sym} 980 600 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 1020 630 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l124 lab=vdd}
C {devices/pfet.sym} 1200 0 0 0 {name=Npset model=pmos_rvt nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l125 lab=set}
C {lab_pin.sym} 1180 0 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 1220 30 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l128 lab=vdd}
C {devices/nfet.sym} 1200 100 0 0 {name=Nnset model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l129 lab=set}
C {lab_pin.sym} 1180 100 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 1220 130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l132 lab=vss}
C {devices/pfet.sym} 1200 300 0 0 {name=Npreset model=pmos_rvt nfin=2}
C {lab_pin.sym} 1220 270 0 0 {name=l133 lab=reset}
C {lab_pin.sym} 1180 300 0 0 {name=l134 lab=outp}
C {lab_pin.sym} 1220 330 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l136 lab=vdd}
C {devices/nfet.sym} 1200 400 0 0 {name=Nnreset model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l137 lab=reset}
C {lab_pin.sym} 1180 400 0 0 {name=l138 lab=outp}
C {lab_pin.sym} 1220 430 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l140 lab=vss}
C {devices/pfet.sym} 1400 0 0 0 {name=Npsa model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l141 lab=sint}
C {lab_pin.sym} 1380 0 0 0 {name=l142 lab=reset}
C {lab_pin.sym} 1420 30 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l144 lab=vdd}
C {devices/pfet.sym} 1400 150 0 0 {name=Npsb model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 120 0 0 {name=l145 lab=sample}
C {lab_pin.sym} 1380 150 0 0 {name=l146 lab=sampleb}
C {lab_pin.sym} 1420 180 0 0 {name=l147 lab=sint}
C {lab_pin.sym} 1420 150 0 0 {name=l148 lab=vdd}
C {devices/nfet.sym} 1400 300 0 0 {name=Nnsa model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 270 0 0 {name=l149 lab=sample}
C {lab_pin.sym} 1380 300 0 0 {name=l150 lab=reset}
C {lab_pin.sym} 1420 330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l152 lab=vss}
C {devices/nfet.sym} 1400 450 0 0 {name=Nnsb model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 420 0 0 {name=l153 lab=sample}
C {lab_pin.sym} 1380 450 0 0 {name=l154 lab=sampleb}
C {lab_pin.sym} 1420 480 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1420 450 0 0 {name=l156 lab=vss}
C {devices/pfet.sym} 1400 600 0 0 {name=Npra model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 570 0 0 {name=l157 lab=rint}
C {lab_pin.sym} 1380 600 0 0 {name=l158 lab=set}
C {lab_pin.sym} 1420 630 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l160 lab=vdd}
C {devices/pfet.sym} 1400 750 0 0 {name=Nprb model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 720 0 0 {name=l161 lab=sampleb}
C {lab_pin.sym} 1380 750 0 0 {name=l162 lab=sample}
C {lab_pin.sym} 1420 780 0 0 {name=l163 lab=rint}
C {lab_pin.sym} 1420 750 0 0 {name=l164 lab=vdd}
C {devices/nfet.sym} 1400 900 0 0 {name=Nnra model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 870 0 0 {name=l165 lab=sampleb}
C {lab_pin.sym} 1380 900 0 0 {name=l166 lab=set}
C {lab_pin.sym} 1420 930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l168 lab=vss}
C {devices/nfet.sym} 1400 1050 0 0 {name=Nnrb model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 1020 0 0 {name=l169 lab=sampleb}
C {lab_pin.sym} 1380 1050 0 0 {name=l170 lab=sample}
C {lab_pin.sym} 1420 1080 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1420 1050 0 0 {name=l172 lab=vss}
C {devices/pfet.sym} 1600 0 0 0 {name=Npstb model=pmos_rvt nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l173 lab=strobeb}
C {lab_pin.sym} 1580 0 0 0 {name=l174 lab=strobe}
C {lab_pin.sym} 1620 30 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l176 lab=vdd}
C {devices/nfet.sym} 1600 100 0 0 {name=Nnstb model=nmos_rvt nfin=2}
C {lab_pin.sym} 1620 70 0 0 {name=l177 lab=strobeb}
C {lab_pin.sym} 1580 100 0 0 {name=l178 lab=strobe}
C {lab_pin.sym} 1620 130 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l180 lab=vss}
C {devices/nfet.sym} 1800 0 0 0 {name=Nntsel model=nmos_rvt nfin=2}
C {lab_pin.sym} 1820 -30 0 0 {name=l181 lab=sample}
C {lab_pin.sym} 1780 0 0 0 {name=l182 lab=strobe}
C {lab_pin.sym} 1820 30 0 0 {name=l183 lab=min}
C {lab_pin.sym} 1820 0 0 0 {name=l184 lab=vss}
C {devices/pfet.sym} 1800 100 0 0 {name=Nptsel model=pmos_rvt nfin=2}
C {lab_pin.sym} 1820 70 0 0 {name=l185 lab=sample}
C {lab_pin.sym} 1780 100 0 0 {name=l186 lab=strobeb}
C {lab_pin.sym} 1820 130 0 0 {name=l187 lab=min}
C {lab_pin.sym} 1820 100 0 0 {name=l188 lab=vdd}
C {devices/nfet.sym} 1800 300 0 0 {name=Nnthold model=nmos_rvt nfin=2}
C {lab_pin.sym} 1820 270 0 0 {name=l189 lab=sy}
C {lab_pin.sym} 1780 300 0 0 {name=l190 lab=strobeb}
C {lab_pin.sym} 1820 330 0 0 {name=l191 lab=min}
C {lab_pin.sym} 1820 300 0 0 {name=l192 lab=vss}
C {devices/pfet.sym} 1800 400 0 0 {name=Npthold model=pmos_rvt nfin=2}
C {lab_pin.sym} 1820 370 0 0 {name=l193 lab=sy}
C {lab_pin.sym} 1780 400 0 0 {name=l194 lab=strobe}
C {lab_pin.sym} 1820 430 0 0 {name=l195 lab=min}
C {lab_pin.sym} 1820 400 0 0 {name=l196 lab=vdd}
C {devices/nfet.sym} 2000 0 0 0 {name=Nntm model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l197 lab=min}
C {lab_pin.sym} 1980 0 0 0 {name=l198 lab=cp}
C {lab_pin.sym} 2020 30 0 0 {name=l199 lab=mx}
C {lab_pin.sym} 2020 0 0 0 {name=l200 lab=vss}
C {devices/pfet.sym} 2000 100 0 0 {name=Nptm model=pmos_rvt nfin=2}
C {lab_pin.sym} 2020 70 0 0 {name=l201 lab=min}
C {lab_pin.sym} 1980 100 0 0 {name=l202 lab=cn}
C {lab_pin.sym} 2020 130 0 0 {name=l203 lab=mx}
C {lab_pin.sym} 2020 100 0 0 {name=l204 lab=vdd}
C {devices/pfet.sym} 2000 300 0 0 {name=Npm model=pmos_rvt nfin=2}
C {lab_pin.sym} 2020 270 0 0 {name=l205 lab=my}
C {lab_pin.sym} 1980 300 0 0 {name=l206 lab=mx}
C {lab_pin.sym} 2020 330 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l208 lab=vdd}
C {devices/nfet.sym} 2000 400 0 0 {name=Nnm model=nmos_rvt nfin=2}
C {lab_pin.sym} 2020 370 0 0 {name=l209 lab=my}
C {lab_pin.sym} 1980 400 0 0 {name=l210 lab=mx}
C {lab_pin.sym} 2020 430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l212 lab=vss}
C {devices/pfet.sym} 2000 600 0 0 {name=Npmf model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 570 0 0 {name=l213 lab=mf}
C {lab_pin.sym} 1980 600 0 0 {name=l214 lab=my}
C {lab_pin.sym} 2020 630 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l216 lab=vdd}
C {devices/nfet.sym} 2000 700 0 0 {name=Nnmf model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 670 0 0 {name=l217 lab=mf}
C {lab_pin.sym} 1980 700 0 0 {name=l218 lab=my}
C {lab_pin.sym} 2020 730 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l220 lab=vss}
C {devices/nfet.sym} 2000 900 0 0 {name=Nntmf model=nmos_rvt nfin=1}
C {lab_pin.sym} 2020 870 0 0 {name=l221 lab=mf}
C {lab_pin.sym} 1980 900 0 0 {name=l222 lab=cn}
C {lab_pin.sym} 2020 930 0 0 {name=l223 lab=mx}
C {lab_pin.sym} 2020 900 0 0 {name=l224 lab=vss}
C {devices/pfet.sym} 2000 1000 0 0 {name=Nptmf model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 970 0 0 {name=l225 lab=mf}
C {lab_pin.sym} 1980 1000 0 0 {name=l226 lab=cp}
C {lab_pin.sym} 2020 1030 0 0 {name=l227 lab=mx}
C {lab_pin.sym} 2020 1000 0 0 {name=l228 lab=vdd}
C {devices/nfet.sym} 2200 0 0 0 {name=Nnts model=nmos_rvt nfin=2}
C {lab_pin.sym} 2220 -30 0 0 {name=l229 lab=my}
C {lab_pin.sym} 2180 0 0 0 {name=l230 lab=cn}
C {lab_pin.sym} 2220 30 0 0 {name=l231 lab=sx}
C {lab_pin.sym} 2220 0 0 0 {name=l232 lab=vss}
C {devices/pfet.sym} 2200 100 0 0 {name=Npts model=pmos_rvt nfin=2}
C {lab_pin.sym} 2220 70 0 0 {name=l233 lab=my}
C {lab_pin.sym} 2180 100 0 0 {name=l234 lab=cp}
C {lab_pin.sym} 2220 130 0 0 {name=l235 lab=sx}
C {lab_pin.sym} 2220 100 0 0 {name=l236 lab=vdd}
C {devices/pfet.sym} 2200 300 0 0 {name=Nps model=pmos_rvt nfin=2}
C {lab_pin.sym} 2220 270 0 0 {name=l237 lab=sy}
C {lab_pin.sym} 2180 300 0 0 {name=l238 lab=sx}
C {lab_pin.sym} 2220 330 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l240 lab=vdd}
C {devices/nfet.sym} 2200 400 0 0 {name=Nns model=nmos_rvt nfin=2}
C {lab_pin.sym} 2220 370 0 0 {name=l241 lab=sy}
C {lab_pin.sym} 2180 400 0 0 {name=l242 lab=sx}
C {lab_pin.sym} 2220 430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l244 lab=vss}
C {devices/pfet.sym} 2200 600 0 0 {name=Npsf model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 570 0 0 {name=l245 lab=sf}
C {lab_pin.sym} 2180 600 0 0 {name=l246 lab=sy}
C {lab_pin.sym} 2220 630 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l248 lab=vdd}
C {devices/nfet.sym} 2200 700 0 0 {name=Nnsf model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 670 0 0 {name=l249 lab=sf}
C {lab_pin.sym} 2180 700 0 0 {name=l250 lab=sy}
C {lab_pin.sym} 2220 730 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l252 lab=vss}
C {devices/nfet.sym} 2200 900 0 0 {name=Nntsf model=nmos_rvt nfin=1}
C {lab_pin.sym} 2220 870 0 0 {name=l253 lab=sf}
C {lab_pin.sym} 2180 900 0 0 {name=l254 lab=cp}
C {lab_pin.sym} 2220 930 0 0 {name=l255 lab=sx}
C {lab_pin.sym} 2220 900 0 0 {name=l256 lab=vss}
C {devices/pfet.sym} 2200 1000 0 0 {name=Nptsf model=pmos_rvt nfin=1}
C {lab_pin.sym} 2220 970 0 0 {name=l257 lab=sf}
C {lab_pin.sym} 2180 1000 0 0 {name=l258 lab=cn}
C {lab_pin.sym} 2220 1030 0 0 {name=l259 lab=sx}
C {lab_pin.sym} 2220 1000 0 0 {name=l260 lab=vdd}
C {devices/pfet.sym} 2400 0 0 0 {name=Npq model=pmos_rvt nfin=4}
C {lab_pin.sym} 2420 -30 0 0 {name=l261 lab=q}
C {lab_pin.sym} 2380 0 0 0 {name=l262 lab=sx}
C {lab_pin.sym} 2420 30 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l264 lab=vdd}
C {devices/nfet.sym} 2400 100 0 0 {name=Nnq model=nmos_rvt nfin=4}
C {lab_pin.sym} 2420 70 0 0 {name=l265 lab=q}
C {lab_pin.sym} 2380 100 0 0 {name=l266 lab=sx}
C {lab_pin.sym} 2420 130 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2420 100 0 0 {name=l268 lab=vss}
T {6+6 fins in both input buffers: ck and d load their receivers alike} -60 220 0 0 0.2 0.2 {}
T {d path 3, 4 and 16 fins: its delay matches the clock buffer plus the latch aperture, and the 16-fin dt inverter loads dd2 to null the offset} -60 900 0 0 0.2 0.2 {}
T {8+8 fins: clk drives the tail and the precharge pfets} 200 -120 0 0 0.2 0.2 {}
T {2+2 fins: capture clock only} 400 200 0 0 0.2 0.2 {}
T {input pair 4 fins: full-swing inputs make its mismatch a minor offset term} 600 800 0 0 0.2 0.2 {}
T {latch nfets 8 fins: at 4 fins their mismatch was the largest offset term} 600 850 0 0 0.2 0.2 {}
T {two 1-fin bleeds in series on each side: they keep both sides conducting, so the latch completes when d turns one input off mid-decision, and a weak bleed adds little mismatch} 500 1500 0 0 0.2 0.2 {}
T {inverters give outp and outn equal loads that do not depend on the latch state} 1200 220 0 0 0.2 0.2 {}
T {capture flip-flop closes on the falling ck edge, half a period from both the sample and the strobe edges} 1800 1150 0 0 0.2 0.2 {}
T {2-fin latch gates: each has half a period to settle} 1400 1250 0 0 0.2 0.2 {}
T {4+4 fins: q drives the controller input and its wire} 2400 250 0 0 0.2 0.2 {}
