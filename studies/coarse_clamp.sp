coarse line delay at codes 63
.include header.spice
.include cells.spice

* ramped supply and uic, because no operating point converges with the select latches undecided
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0

* launch through the div8 gate nand
vsrc src 0 pwl(0.000n 0 1.050n 0 1.070n {vdd} 1.350n {vdd} 1.370n 0)
rsrc src rx {200*rspread}
csrc rx 0 {2f*cspread}
Nrxp rxb rx vdd vdd pmos_rvt nfin=8
Nrxn rxb rx vss vss nmos_rvt nfin=8
Ngp1 in rxb vdd vdd pmos_rvt nfin=8
Ngp2 in vdd vdd vdd pmos_rvt nfin=8
Ngn1 in rxb gx vss nmos_rvt nfin=8
Ngn2 gx vdd vss vss nmos_rvt nfin=8

* code and update strobe
vc0 cs0 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n {vdd})
rc0 cs0 c0 {200*rspread}
vc1 cs1 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n {vdd})
rc1 cs1 c1 {200*rspread}
vc2 cs2 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n {vdd})
rc2 cs2 c2 {200*rspread}
vc3 cs3 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n {vdd})
rc3 cs3 c3 {200*rspread}
vc4 cs4 0 pwl(0.000n 0 0.700n 0 0.720n {vdd})
rc4 cs4 c4 {200*rspread}
vc5 cs5 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n {vdd})
rc5 cs5 c5 {200*rspread}
vupd us 0 pwl(0.000n 0 0.100n 0 0.120n {vdd} 0.600n {vdd} 0.620n 0 0.750n 0 0.770n {vdd} 1.000n {vdd} 1.020n 0)
rupd us upd {200*rspread}

xline in out c0 c1 c2 c3 c4 c5 upd vdd vss vdd coarse

* fine line first inverter and its own load
Nlp1 outb out vdd vdd pmos_rvt nfin=8
Nln1 outb out vss vss nmos_rvt nfin=8
Nlp2 outl outb vdd vdd pmos_rvt nfin=4
Nln2 outl outb vss vss nmos_rvt nfin=4

.save v(in) v(out) v(upd)
.option method=trap
.tran 1p 3.21n 0 1p uic

.meas tran rise63 trig v(in) val={vdd/2} rise=1 td=1.000n targ v(out) val={vdd/2} rise=1 td=1.000n
.meas tran fall63 trig v(in) val={vdd/2} fall=1 td=1.000n targ v(out) val={vdd/2} fall=1 td=1.000n

.end
