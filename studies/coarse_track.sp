coarse line across tracking steps under a 4 GHz clock
.include header.spice
.include cells.spice

* ramped supply and uic, because no operating point converges with the select latches undecided
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0

* reference clock through the div8 gate nand
vsrc src 0 pulse(0 {vdd} 0.7n 20p 20p 105p 250p)
rsrc src rx {200*rspread}
csrc rx 0 {2f*cspread}
Nrxp rxb rx vdd vdd pmos_rvt nfin=8
Nrxn rxb rx vss vss nmos_rvt nfin=8
Ngp1 in rxb vdd vdd pmos_rvt nfin=8
Ngp2 in vdd vdd vdd pmos_rvt nfin=8
Ngn1 in rxb gx vss nmos_rvt nfin=8
Ngn2 gx vdd vss vss nmos_rvt nfin=8

* code and update strobe
vc0 cs0 0 pwl(0.000n 0 1.200n 0 1.220n {vdd} 2.200n {vdd} 2.220n 0 3.200n 0 3.220n {vdd} 4.200n {vdd} 4.220n 0)
rc0 cs0 c0 {200*rspread}
vc1 cs1 0 pwl(0.000n 0 1.200n 0 1.220n 0 2.200n 0 2.220n {vdd} 3.200n {vdd} 3.220n 0 4.200n 0 4.220n 0)
rc1 cs1 c1 {200*rspread}
vc2 cs2 0 pwl(0.000n {vdd} 1.200n {vdd} 1.220n {vdd} 2.200n {vdd} 2.220n {vdd} 3.200n {vdd} 3.220n {vdd} 4.200n {vdd} 4.220n {vdd})
rc2 cs2 c2 {200*rspread}
vc3 cs3 0 pwl(0.000n {vdd} 1.200n {vdd} 1.220n {vdd} 2.200n {vdd} 2.220n {vdd} 3.200n {vdd} 3.220n {vdd} 4.200n {vdd} 4.220n {vdd})
rc3 cs3 c3 {200*rspread}
vc4 cs4 0 pwl(0.000n 0 1.200n 0 1.220n 0 2.200n 0 2.220n 0 3.200n 0 3.220n 0 4.200n 0 4.220n 0)
rc4 cs4 c4 {200*rspread}
vc5 cs5 0 pwl(0.000n 0 1.200n 0 1.220n 0 2.200n 0 2.220n 0 3.200n 0 3.220n 0 4.200n 0 4.220n 0)
rc5 cs5 c5 {200*rspread}
vupd us 0 pwl(0.000n 0 0.100n 0 0.120n {vdd} 0.600n {vdd} 0.620n 0 1.700n 0 1.720n {vdd} 1.950n {vdd} 1.970n 0 2.760n 0 2.780n {vdd} 3.010n {vdd} 3.030n 0 3.820n 0 3.840n {vdd} 4.070n {vdd} 4.090n 0 4.880n 0 4.900n {vdd} 5.130n {vdd} 5.150n 0)
rupd us upd {200*rspread}

xline in out c0 c1 c2 c3 c4 c5 upd vdd vss vdd coarse

* fine line first inverter and its own load
Nlp1 outb out vdd vdd pmos_rvt nfin=8
Nln1 outb out vss vss nmos_rvt nfin=8
Nlp2 outl outb vdd vdd pmos_rvt nfin=4
Nln2 outl outb vss vss nmos_rvt nfin=4

.option method=trap
.tran 1p 5.8n 0 1p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata coarse_track.txt v(in) v(out) v(upd)
.endc

.end
