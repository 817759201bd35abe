v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=line}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=sel}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=selb}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=park}
C {devices/nfet.sym} 0 0 0 0 {name=Nswitchn model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=line}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 150 0 0 0 {name=Nswitchp model=pmos_rvt nfin=4}
C {lab_pin.sym} 170 -30 0 0 {name=l5 sig_type=std_logic lab=line}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=selb}
C {lab_pin.sym} 170 30 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 170 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 300 0 0 0 {name=Ncapn model=nmos_rvt nfin=14}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 450 0 0 0 {name=Ncapp model=pmos_rvt nfin=14}
C {lab_pin.sym} 470 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 470 30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 600 0 0 0 {name=Npull model=nmos_rvt nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=selb}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=park}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4+4-fin transmission gate: x follows the line closely even on the fast edges of low codes, where 2+2 fins gave the lowest codes a third of the step of the highest} -20 60 0 0 0.2 0.2 {}
T {14-fin n and 14-fin p gate capacitors: one of the two is inverted on either edge, and with the switch the unit is about 1.3 fF against 0.15 fF of wire on x} -20 80 0 0 0.2 0.2 {}
T {x is held at park while off, the level of line when the code loads, so switching a unit dumps no charge} -20 100 0 0 0.2 0.2 {}
C {devices/pfet.sym} 750 0 0 0 {name=Npullp model=pmos_rvt nfin=1}
C {lab_pin.sym} 770 -30 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=sel}
C {lab_pin.sym} 770 30 0 0 {name=l23 sig_type=std_logic lab=park}
C {lab_pin.sym} 770 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
