v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
T {the feedback receiver's path branch carries the same input
devices as ck_path sees in div8, so both receivers are loaded alike} -300 -100 0 0 0.25 0.25 {}
T {4+4 fins rvt: div8's clock input inverter (Npck1, Nnck1).
ckn keeps its wire load only. This cell gives the path branch
div8's delay within 0.032 ps at tt, ss and ff, and div8's next
stages on ckn and gate_na would only bring that to 0.011 ps
(benches/branch_load.py), so they are left out} 0 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 40 160 2 1 {name=Npck1 model=pmos_rvt nfin=4}
C {lab_pin.sym} 60 190 2 0 {name=l1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 160 0 0 {name=l2 sig_type=std_logic lab=ck}
C {lab_pin.sym} 60 130 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 160 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 260 160 0 0 {name=Nnck1 model=nmos_rvt nfin=4}
C {lab_pin.sym} 280 130 2 0 {name=l5 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 240 160 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 190 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 2 0 {name=l8 sig_type=std_logic lab=vss}
T {8p+9n fins lvt on ck: the gate NAND's ckin pair (Npgate_aa, Nngate_aa).
Its enable devices copy Npgate_ab (8 fins) and Nngate_ab (14 fins)
with their gates on vdd, as enable is high in tracking, so the stack
and the drain load on gate_na are those of div8. gate_na keeps its
wire load only, for the same reason as ckn} 600 0 0 0 0.25 0.25 {}
C {devices/pfet.sym} 640 160 2 1 {name=Npgate_aa model=pmos_lvt nfin=8}
C {lab_pin.sym} 660 190 2 0 {name=l9 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 620 160 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 660 130 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 160 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/pfet.sym} 860 160 2 1 {name=Npgate_ab model=pmos_lvt nfin=8}
C {lab_pin.sym} 880 190 2 0 {name=l13 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 840 160 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 130 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 160 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/nfet.sym} 1080 160 0 0 {name=Nngate_aa model=nmos_lvt nfin=9}
C {lab_pin.sym} 1100 130 2 0 {name=l17 sig_type=std_logic lab=gate_na}
C {lab_pin.sym} 1060 160 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 190 2 0 {name=l19 sig_type=std_logic lab=gate_a_mid}
C {lab_pin.sym} 1100 160 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1300 160 0 0 {name=Nngate_ab model=nmos_lvt nfin=14}
C {lab_pin.sym} 1320 130 2 0 {name=l21 sig_type=std_logic lab=gate_a_mid}
C {lab_pin.sym} 1280 160 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 190 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 160 2 0 {name=l24 sig_type=std_logic lab=vss}
