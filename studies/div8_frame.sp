div8 frame timing with its real loads, search and load high and low
* 4.0 GHz here, and --param period=400p gives 2.5 GHz because the header comes later and wins
.param period=250p
.include header.spice
.include cells.spice

.subckt bench_inv a y vdd vss np=4 nn=4
Np y a vdd vdd pmos_rvt nfin={np}
Nn y a vss vss nmos_rvt nfin={nn}
.ends

.subckt bench_nand2 a b y vdd vss np=16 nn=16
Npa y a vdd vdd pmos_rvt nfin={np}
Npb y b vdd vdd pmos_rvt nfin={np}
Nna y a mid vss nmos_rvt nfin={nn}
Nnb mid b vss vss nmos_rvt nfin={nn}
.ends

.param wire={0.15f*cspread*wirescale}
.param frame={8*period}

* supply ramped from zero, as in the line bench
vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0

* reference through a leaf buffer, Rs and the receiver, as in the core
vsource source 0 pulse({vdd} 0 {period/4} 20p 20p {period/2-20p} {period})
xsource source ref_leaf vdd vss leafbuf
cref_leaf ref_leaf 0 {8f*cspread}
rs_ref ref_leaf rxin_ref {200*rspread}
cs_ref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd vss rx

* controller stand-in on ckdiv: load toggles every frame and search every fourth frame, so
* both load levels appear in steady search and in steady tracking
xdiv_n ckdiv ckdiv_n vdd vss bench_inv np=2 nn=2
xctl_load load_n ckdiv ckdiv_n load vdd vss div8_dff
xload_n load load_n vdd vss bench_inv np=2 nn=2
xctl_half half_n load load_n half vdd vss div8_dff
xhalf_n half half_n vdd vss bench_inv np=2 nn=2
xctl_search search_n half half_n search vdd vss div8_dff
xsearch_n search search_n vdd vss bench_inv np=2 nn=2
xckdiv_load ckdiv ckdiv_buf vdd vss bench_inv np=4 nn=4

* detector data follows load, so that the held sample toggles every frame
xdata load data_leaf vdd vss leafbuf
cdata_leaf data_leaf 0 {8f*cspread}
rs_fb data_leaf rxin_fb {200*rspread}
cs_fb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd vss rx

xdut ck_path ck_path search load gated ckdiv strobe upd 0 tok_div vdd vss div8

* gated into a copy of the coarse line input: forward and turn nands of unit 0 at code 0,
* and the select enable gate
xfe gated vss fe vdd vss bench_nand2 np=16 nn=16
xte gated vdd te vdd vss bench_nand2 np=16 nn=16
xge gated ge vdd vss bench_inv np=3 nn=3

* upd into a copy of the coarse upd buffers with the gate load of 24 pairs, and the fine enable
xupdb upd updb vdd vss bench_inv np=16 nn=16
xupdi updb updi vdd vss bench_inv np=24 nn=24
xge_load updb ge_load vdd vss bench_inv np=72 nn=72
xgft_load updi gft_load vdd vss bench_inv np=144 nn=144
xfine_upd upd fine_updb vdd vss bench_inv np=1 nn=1

* detector, its held sample into a controller input
xpd ck_det fb_det strobe q vdd vss pd
xq_load q q_buf vdd vss bench_inv np=2 nn=2

* wire load of every net outside the cells
cw1 rxin_ref 0 {wire}
cw2 ck_path 0 {wire}
cw3 ck_det 0 {wire}
cw4 rxin_fb 0 {wire}
cw5 fb_path 0 {wire}
cw6 fb_det 0 {wire}
cw7 search 0 {wire}
cw8 load 0 {wire}
cw9 gated 0 {wire}
cw10 ckdiv 0 {wire}
cw11 strobe 0 {wire}
cw12 upd 0 {wire}
cw13 q 0 {wire}
cw14 updb 0 {wire}
cw15 updi 0 {wire}
cw16 fe 0 {wire}
cw17 te 0 {wire}
cw18 ckdiv_n 0 {wire}
cw19 load_n 0 {wire}
cw20 search_n 0 {wire}
cw21 half 0 {wire}
cw22 half_n 0 {wire}

.option method=trap
.tran 0.5p {10.5*frame} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata div8_frame.txt v(ck_path) v(ckdiv) v(search) v(load) v(gated) v(strobe) v(upd) v(updi) v(q) v(fb_det)
.endc
.end
