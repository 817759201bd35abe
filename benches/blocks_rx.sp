block measurements: reference receiver, div8 gate in tracking and detector clock, at 4.0 GHz
.include header.spice
.include cells.spice
.include plan.spice

.param wire={0.15f*cspread*wirescale}

* the coarse line's input: forward and turn NAND of unit 0 and its latch enable gate
.subckt line_input a vdd vss
Npf1 fo a vdd vdd pmos_rvt nfin=32
Npf2 fo vdd vdd vdd pmos_rvt nfin=32
Nnf1 fo a xf vss nmos_rvt nfin=32
Nnf2 xf vdd vss vss nmos_rvt nfin=32
Npt1 te a vdd vdd pmos_rvt nfin=32
Npt2 te vss vdd vdd pmos_rvt nfin=32
Nnt1 te a xt vss nmos_rvt nfin=32
Nnt2 xt vss vss vss nmos_rvt nfin=32
Npe ene a vdd vdd pmos_rvt nfin=3
Nne ene a vss vss nmos_rvt nfin=3
Cw1 fo 0 {wire}
Cw2 xf 0 {wire}
Cw3 te 0 {wire}
Cw4 xt 0 {wire}
Cw5 ene 0 {wire}
.ends

.subckt pin_load a vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
Cw y 0 {wire}
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* reference through a copy of the leaf buffer, so that it has the leaf's edge
vsource source 0 pulse({vdd} 0 {period/4} 20p 20p {period/2-20p} {period})
xsource source ref vdd 0 leafbuf
Csource ref 0 {8f*cspread}
Rref ref rxin {200*rspread}
Cref rxin 0 {2f*cspread}
xrx rxin ck_path ck_det vdd 0 rx

* divider in tracking, its gate into the line input
xdiv8 ck_path ck_path 0 0 gated ckdiv strobe upd 0 tok_div vdd 0 div8
xline gated vdd 0 line_input
xckdiv ckdiv vdd 0 pin_load
xstrobe strobe vdd 0 pin_load
xupd upd vdd 0 pin_load

* detector clocked as in the core, data and strobe held low
xpd ck_det 0 0 q vdd 0 pd
xq q vdd 0 pin_load

Cw1 ref 0 {wire}
Cw2 rxin 0 {wire}
Cw3 ck_path 0 {wire}
Cw4 ck_det 0 {wire}
Cw5 gated 0 {wire}
Cw6 ckdiv 0 {wire}
Cw7 strobe 0 {wire}
Cw8 upd 0 {wire}
Cw9 q 0 {wire}

.save v(rxin) v(ck_path) v(ck_det) v(gated) v(xrx.inverted) v(xrx.buffered) v(xrx.branch_a) v(xrx.branch_b)
.save v(xdiv8.gate_na)

.option method=trap klu rshunt=1e12
.tran 0.5p {cycles*period} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata blocks_rx.txt all
.endc
.end
