jitter bench check: delay sensitivity of the receiver and gate outputs to small charge kicks
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

* the coarse line's input: forward and turn NAND of unit 0 and its latch enable gate
.subckt line_input a vdd vss
Npf1 fo a vdd vdd pmos_rvt nfin=16
Npf2 fo vdd vdd vdd pmos_rvt nfin=16
Nnf1 fo a xf vss nmos_rvt nfin=16
Nnf2 xf vdd vss vss nmos_rvt nfin=16
Npt1 te a vdd vdd pmos_rvt nfin=16
Npt2 te vss vdd vdd pmos_rvt nfin=16
Nnt1 te a xt vss nmos_rvt nfin=16
Nnt2 xt vss vss vss nmos_rvt nfin=16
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

* reference source, kicks and run length
.include plan.spice

* reference through a copy of the leaf buffer, so that it has the leaf's edge
xsource source ref vdd 0 leafbuf
Csource ref 0 {8f*cspread}
Rref ref rxin_ref {200*rspread}
Cref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd 0 rx

* divider in tracking, its gate into the line input
xdiv8 ck_path ck_path 0 0 gated ckdiv strobe div_upd 0 tok_div vdd 0 div8
xline gated vdd 0 line_input
xckdiv ckdiv vdd 0 pin_load
xstrobe strobe vdd 0 pin_load
xdiv_upd div_upd vdd 0 pin_load

* detector clocked as in the core, data and strobe held low
xpd ck_det 0 0 q vdd 0 pd
xq q vdd 0 pin_load

Cw1 ref 0 {wire}
Cw2 rxin_ref 0 {wire}
Cw3 ck_path 0 {wire}
Cw4 ck_det 0 {wire}
Cw5 gated 0 {wire}
Cw6 ckdiv 0 {wire}
Cw7 strobe 0 {wire}
Cw8 div_upd 0 {wire}
Cw9 q 0 {wire}

.save v(rxin_ref) v(ck_path) v(gated) v(xdiv8.gate_na) v(xrx_ref.branch_a) v(xline.fo)

.option method=trap klu rshunt=1e12
.tran 0.1p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata jitter_kicks.txt all
.endc
.end
