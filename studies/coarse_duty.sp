coarse line duty at code 47 under a 4 GHz clock
.include header.spice
.include cells.spice

* ramped supply and uic, because no operating point converges with the select latches undecided
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0

* reference clock through the div8 gate nand
vsrc src 0 pulse(0 {vdd} 0.35n 20p 20p 105p 250p)
rsrc src rx {200*rspread}
csrc rx 0 {2f*cspread}
Nrxp rxb rx vdd vdd pmos_rvt nfin=8
Nrxn rxb rx vss vss nmos_rvt nfin=8
Ngp1 in rxb vdd vdd pmos_rvt nfin=8
Ngp2 in vdd vdd vdd pmos_rvt nfin=8
Ngn1 in rxb gx vss nmos_rvt nfin=8
Ngn2 gx vdd vss vss nmos_rvt nfin=8

* code 47, loaded once before the clock starts
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vc5 c5 0 {vdd}
vupd us 0 pwl(0 0 80p 0 100p {vdd} 300p {vdd} 320p 0)
rupd us upd {200*rspread}

xline in out c0 c1 c2 c3 c4 c5 upd vdd vss vdd coarse

* fine line first inverter and its own load
Nlp1 outb out vdd vdd pmos_rvt nfin=8
Nln1 outb out vss vss nmos_rvt nfin=8
Nlp2 outl outb vdd vdd pmos_rvt nfin=4
Nln2 outl outb vss vss nmos_rvt nfin=4

.param tmeas=1.2n
.option method=trap
.tran 1p 1.72n 0 1p uic
.meas tran in_rise1 when v(in)={vdd/2} rise=1 td={tmeas}
.meas tran in_rise2 when v(in)={vdd/2} rise=2 td={tmeas}
.meas tran in_fall1 when v(in)={vdd/2} fall=1 td={tmeas}
.meas tran in_fall2 when v(in)={vdd/2} fall=2 td={tmeas}
.meas tran out_rise1 when v(out)={vdd/2} rise=1 td={tmeas}
.meas tran out_rise2 when v(out)={vdd/2} rise=2 td={tmeas}
.meas tran out_fall1 when v(out)={vdd/2} fall=1 td={tmeas}
.meas tran out_fall2 when v(out)={vdd/2} fall=2 td={tmeas}

.end
