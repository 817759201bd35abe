coarse line delay at codes 0 1 23 24 46 47
.include header.spice
.include cells.spice

* ramped supply and uic, because no operating point converges with the select latches undecided
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0

* launch through the div8 gate nand
vsrc src 0 pwl(0.000n 0 1.050n 0 1.070n {vdd} 1.350n {vdd} 1.370n 0 1.800n 0 1.820n {vdd} 2.100n {vdd} 2.120n 0 2.578n 0 2.598n {vdd} 2.878n {vdd} 2.898n 0 3.972n 0 3.992n {vdd} 4.272n {vdd} 4.292n 0 5.394n 0 5.414n {vdd} 5.694n {vdd} 5.714n 0 7.432n 0 7.452n {vdd} 7.732n {vdd} 7.752n 0)
rsrc src rx {200*rspread}
csrc rx 0 {2f*cspread}
Nrxp rxb rx vdd vdd pmos_rvt nfin=8
Nrxn rxb rx vss vss nmos_rvt nfin=8
Ngp1 in rxb vdd vdd pmos_rvt nfin=8
Ngp2 in vdd vdd vdd pmos_rvt nfin=8
Ngn1 in rxb gx vss nmos_rvt nfin=8
Ngn2 gx vdd vss vss nmos_rvt nfin=8

* code and update strobe
vc0 cs0 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n 0 1.450n 0 1.470n {vdd} 2.228n {vdd} 2.248n {vdd} 3.622n {vdd} 3.642n 0 5.044n 0 5.064n 0 7.082n 0 7.102n {vdd})
rc0 cs0 c0 {200*rspread}
vc1 cs1 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n 0 1.450n 0 1.470n 0 2.228n 0 2.248n {vdd} 3.622n {vdd} 3.642n 0 5.044n 0 5.064n {vdd} 7.082n {vdd} 7.102n {vdd})
rc1 cs1 c1 {200*rspread}
vc2 cs2 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n 0 1.450n 0 1.470n 0 2.228n 0 2.248n {vdd} 3.622n {vdd} 3.642n 0 5.044n 0 5.064n {vdd} 7.082n {vdd} 7.102n {vdd})
rc2 cs2 c2 {200*rspread}
vc3 cs3 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n 0 1.450n 0 1.470n 0 2.228n 0 2.248n 0 3.622n 0 3.642n {vdd} 5.044n {vdd} 5.064n {vdd} 7.082n {vdd} 7.102n {vdd})
rc3 cs3 c3 {200*rspread}
vc4 cs4 0 pwl(0.000n 0 0.700n 0 0.720n 0 1.450n 0 1.470n 0 2.228n 0 2.248n {vdd} 3.622n {vdd} 3.642n {vdd} 5.044n {vdd} 5.064n 0 7.082n 0 7.102n 0)
rc4 cs4 c4 {200*rspread}
vc5 cs5 0 pwl(0.000n {vdd} 0.700n {vdd} 0.720n 0 1.450n 0 1.470n 0 2.228n 0 2.248n 0 3.622n 0 3.642n 0 5.044n 0 5.064n {vdd} 7.082n {vdd} 7.102n {vdd})
rc5 cs5 c5 {200*rspread}
vupd us 0 pwl(0.000n 0 0.100n 0 0.120n {vdd} 0.600n {vdd} 0.620n 0 0.750n 0 0.770n {vdd} 1.000n {vdd} 1.020n 0 1.500n 0 1.520n {vdd} 1.750n {vdd} 1.770n 0 2.278n 0 2.298n {vdd} 2.528n {vdd} 2.548n 0 3.672n 0 3.692n {vdd} 3.922n {vdd} 3.942n 0 5.094n 0 5.114n {vdd} 5.344n {vdd} 5.364n 0 7.132n 0 7.152n {vdd} 7.382n {vdd} 7.402n 0)
rupd us upd {200*rspread}

xline in out c0 c1 c2 c3 c4 c5 upd vdd vss vdd coarse

* fine line first inverter and its own load
Nlp1 outb out vdd vdd pmos_rvt nfin=8
Nln1 outb out vss vss nmos_rvt nfin=8
Nlp2 outl outb vdd vdd pmos_rvt nfin=4
Nln2 outl outb vss vss nmos_rvt nfin=4

.save v(in) v(out) v(upd)
.option method=trap
.tran 1p 9.15n 0 1p uic

.meas tran rise0 trig v(in) val={vdd/2} rise=1 td=1.000n targ v(out) val={vdd/2} rise=1 td=1.000n
.meas tran fall0 trig v(in) val={vdd/2} fall=1 td=1.000n targ v(out) val={vdd/2} fall=1 td=1.000n
.meas tran rise1 trig v(in) val={vdd/2} rise=1 td=1.750n targ v(out) val={vdd/2} rise=1 td=1.750n
.meas tran fall1 trig v(in) val={vdd/2} fall=1 td=1.750n targ v(out) val={vdd/2} fall=1 td=1.750n
.meas tran rise23 trig v(in) val={vdd/2} rise=1 td=2.528n targ v(out) val={vdd/2} rise=1 td=2.528n
.meas tran fall23 trig v(in) val={vdd/2} fall=1 td=2.528n targ v(out) val={vdd/2} fall=1 td=2.528n
.meas tran rise24 trig v(in) val={vdd/2} rise=1 td=3.922n targ v(out) val={vdd/2} rise=1 td=3.922n
.meas tran fall24 trig v(in) val={vdd/2} fall=1 td=3.922n targ v(out) val={vdd/2} fall=1 td=3.922n
.meas tran rise46 trig v(in) val={vdd/2} rise=1 td=5.344n targ v(out) val={vdd/2} rise=1 td=5.344n
.meas tran fall46 trig v(in) val={vdd/2} fall=1 td=5.344n targ v(out) val={vdd/2} fall=1 td=5.344n
.meas tran rise47 trig v(in) val={vdd/2} rise=1 td=7.382n targ v(out) val={vdd/2} rise=1 td=7.382n
.meas tran fall47 trig v(in) val={vdd/2} fall=1 td=7.382n targ v(out) val={vdd/2} fall=1 td=7.382n

.end
