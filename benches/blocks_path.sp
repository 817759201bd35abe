block measurements: coarse line over codes, fine line at code 0, driver and tree, one pulse a code
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

* rx output stage and the div8 gate in tracking, so that the line sees the gate's edge
.subckt gate_copy a y vdd vss
Npb branch a vdd vdd pmos_lvt nfin=4
Nnb branch a vss vss nmos_lvt nfin=4
Npo ckin branch vdd vdd pmos_lvt nfin=8
Nno ckin branch vss vss nmos_lvt nfin=6
Npk ckn ckin vdd vdd pmos_rvt nfin=4
Nnk ckn ckin vss vss nmos_rvt nfin=4
Npa1 na ckin vdd vdd pmos_lvt nfin=8
Npa2 na vdd vdd vdd pmos_lvt nfin=8
Nna1 na ckin mida vss nmos_lvt nfin=9
Nna2 mida vdd vss vss nmos_lvt nfin=14
Npg1 y na vdd vdd pmos_lvt nfin=14
Npg2 y vdd vdd vdd pmos_lvt nfin=14
Nng1 y na midg vss nmos_lvt nfin=14
Nng2 midg vdd vss vss nmos_lvt nfin=18
Cw1 branch 0 {wire}
Cw2 ckin 0 {wire}
Cw3 ckn 0 {wire}
Cw4 na 0 {wire}
Cw5 mida 0 {wire}
Cw6 midg 0 {wire}
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* launch, codes and upd
.include plan.spice

xgate launch gated vdd 0 gate_copy
xcoarse gated coarse_out c0 c1 c2 c3 c4 c5 upd vdd 0 coarse
xfine coarse_out fine_out 0 0 0 0 0 fine_upd vdd 0 fine
xdrv fine_out trunk vdd 0 drv
xtree trunk leaf vdd 0 tree

* the leaf drives the feedback receiver, as in the core
Rfb leaf rxin_fb {200*rspread}
Cfb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd 0 rx

Cw1 gated 0 {wire}
Cw2 coarse_out 0 {wire}
Cw3 fine_out 0 {wire}
Cw4 trunk 0 {wire}
Cw5 leaf 0 {wire}
Cw6 upd 0 {wire}

.save v(gated) v(coarse_out) v(fine_out) v(trunk) v(leaf) v(upd)
.save v(xgate.branch) v(xgate.ckin) v(xgate.na)
.save v(xcoarse.x1.fo) v(xcoarse.f4) v(xcoarse.r2) v(xcoarse.x1.ro)
.save v(xcoarse.x11.te) v(xcoarse.x11.to) v(xcoarse.r22) v(xcoarse.x11.ro)
.save v(xfine.mid) v(xdrv.mid) v(xtree.branch)

.option method=trap klu rshunt=1e12
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata blocks_path.txt all
.endc
.end
