jitter bench: reference receiver input to leaf at the 2.5 GHz lock code, edges for bias points and slopes
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

.subckt pin_load a vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
Cw y 0 {wire}
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* reference source, codes, upd and run length
.include plan.spice

* reference through a copy of the leaf buffer, so that it has the leaf's edge
xsource source ref vdd 0 leafbuf
Csource ref 0 {8f*cspread}
Rref ref rxin_ref {200*rspread}
Cref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd 0 rx

* divider in tracking; the coarse and fine loads come from their own upd sources
xdiv8 ck_path ck_path 0 0 gated ckdiv strobe div_upd 0 tok_div vdd 0 div8
xckdiv ckdiv vdd 0 pin_load
xdiv_upd div_upd vdd 0 pin_load

xcoarse gated coarse_out c0 c1 c2 c3 c4 c5 upd vdd 0 vdd coarse
xfine coarse_out fine_out f0 f1 f2 f3 f4 fine_upd fine_upd 0 vdd 0 fine
xdrv fine_out trunk vdd 0 drv
xtree trunk leaf vdd 0 tree

* feedback receiver and detector as in the core
Rfb leaf rxin_fb {200*rspread}
Cfb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd 0 rx
xpd ck_det fb_det strobe q vdd 0 pd
xq q vdd 0 pin_load

Cw1 ref 0 {wire}
Cw2 rxin_ref 0 {wire}
Cw3 ck_path 0 {wire}
Cw4 ck_det 0 {wire}
Cw5 gated 0 {wire}
Cw6 ckdiv 0 {wire}
Cw7 strobe 0 {wire}
Cw8 div_upd 0 {wire}
Cw9 upd 0 {wire}
Cw10 coarse_out 0 {wire}
Cw11 fine_out 0 {wire}
Cw12 trunk 0 {wire}
Cw13 leaf 0 {wire}
Cw14 rxin_fb 0 {wire}
Cw15 fb_path 0 {wire}
Cw16 fb_det 0 {wire}
Cw17 q 0 {wire}
Cw18 fine_upd 0 {wire}

.save v(rxin_ref) v(ck_path) v(gated) v(coarse_out) v(fine_out) v(trunk) v(leaf) v(rxin_fb)
.save v(xrx_ref.inverted) v(xrx_ref.buffered) v(xrx_ref.branch_a) v(xdiv8.gate_na)
.save v(xfine.mid) v(xdrv.mid) v(xtree.branch) v(xfine.sel4) v(xfine.sel3)

.option method=trap klu rshunt=1e12
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata jitter_path.txt all
.endc
.end
