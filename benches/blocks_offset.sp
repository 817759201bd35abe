block measurements: detector threshold, identical receivers with the feedback source delayed by skew
.include header.spice
.include cells.spice
.include plan.spice

.param wire={0.15f*cspread*wirescale}

* each receiver's path branch ends in the div8 clock input and the gate's ckin input
.subckt branch_load a vdd vss
Npk ckn a vdd vdd pmos_rvt nfin=4
Nnk ckn a vss vss nmos_rvt nfin=4
Npg1 na a vdd vdd pmos_lvt nfin=8
Npg2 na vdd vdd vdd pmos_lvt nfin=8
Nng1 na a mid vss nmos_lvt nfin=9
Nng2 mid vdd vss vss nmos_lvt nfin=14
Cw1 ckn 0 {wire}
Cw2 na 0 {wire}
Cw3 mid 0 {wire}
.ends

.subckt pin_load a vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
Cw y 0 {wire}
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* both inputs through a copy of the leaf buffer, the feedback one later by skew
vref source_ref 0 pulse({vdd} 0 {period/2} 20p 20p {period/2-20p} {period})
xsource_ref source_ref ref vdd 0 leafbuf
Cref ref 0 {8f*cspread}
Rs_ref ref rxin_ref {200*rspread}
Cs_ref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd 0 rx
xload_ref ck_path vdd 0 branch_load

vfb source_fb 0 pulse({vdd} 0 {period/2+skew} 20p 20p {period/2-20p} {period})
xsource_fb source_fb leaf vdd 0 leafbuf
Cfb leaf 0 {8f*cspread}
Rs_fb leaf rxin_fb {200*rspread}
Cs_fb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd 0 rx
xload_fb fb_path vdd 0 branch_load

* strobe held high, so that q follows every sample
xpd ck_det fb_det vdd q vdd 0 pd
xq q vdd 0 pin_load

Cw1 ref 0 {wire}
Cw2 rxin_ref 0 {wire}
Cw3 ck_path 0 {wire}
Cw4 ck_det 0 {wire}
Cw5 leaf 0 {wire}
Cw6 rxin_fb 0 {wire}
Cw7 fb_path 0 {wire}
Cw8 fb_det 0 {wire}
Cw9 q 0 {wire}

.save v(rxin_ref) v(rxin_fb) v(ck_det) v(fb_det) v(q) v(xpd.sample) v(xpd.ckb) v(xpd.db)
.save v(xrx_ref.inverted) v(xrx_ref.buffered) v(xrx_ref.branch_b) v(xrx_fb.inverted) v(xrx_fb.buffered) v(xrx_fb.branch_b)

.option method=trap klu rshunt=1e12
.tran 0.5p {cycles*period} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata blocks_offset.txt all
.endc
.end
