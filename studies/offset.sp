offset bench: receiver pair and detector, feedback walked through the reference by a vernier
* defaults sit above the header so that --param values, written into the header, win
.param period=250p step=0.25p cycles=110 lead=0 delay=60p
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

.subckt offset_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt nfin=16
Npb y b vdd vdd pmos_rvt nfin=16
Nna y a mid vss nmos_rvt nfin=16
Nnb mid b vss vss nmos_rvt nfin=16
.ends

.subckt offset_inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* reference side as in the core
vref source_ref 0 pulse({vdd} 0 {delay} 20p 20p {period/2-20p} {period})
xsource source_ref ref vdd vss leafbuf
cref ref 0 {8f*cspread}
rs_ref ref rxin_ref {200*rspread}
cs_ref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd vss rx

* div8 in tracking, gated output into a coarse line input
xsearch vdd search vdd vss offset_inv
xload vss load vdd vss offset_inv
xdiv8 ck_path ck_path search load gated ckdiv strobe_div upd 0 tok_div vdd vss div8
xline gated vdd line_n vdd vss offset_nand2
xckdiv_load ckdiv ckdiv_n vdd vss offset_inv
xstrobe_load strobe_div strobe_div_n vdd vss offset_inv
xupd_load upd upd_n vdd vss offset_inv

* feedback side through driver and tree, the source period longer by step
vfb source_fb 0 pulse(0 {vdd} {delay+lead} 20p 20p {(period+step)/2-20p} {period+step})
xdrv source_fb trunk vdd vss drv
xtree trunk leaf vdd vss tree
rs_fb leaf rxin_fb {200*rspread}
cs_fb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd vss rx

* strobe held high so that q follows every sample
xstrobe vss strobe vdd vss offset_inv
xpd ck_det fb_det strobe q vdd vss pd
xq_load q q_n vdd vss offset_inv

* top-level wire load
cw1 source_fb 0 {wire}
cw2 ref 0 {wire}
cw3 rxin_ref 0 {wire}
cw4 ck_path 0 {wire}
cw5 ck_det 0 {wire}
cw6 search 0 {wire}
cw6b load 0 {wire}
cw7 gated 0 {wire}
cw8 line_n 0 {wire}
cw9 ckdiv 0 {wire}
cw10 strobe_div 0 {wire}
cw11 upd 0 {wire}
cw12 trunk 0 {wire}
cw13 leaf 0 {wire}
cw14 rxin_fb 0 {wire}
cw15 fb_path 0 {wire}
cw16 fb_det 0 {wire}
cw17 strobe 0 {wire}
cw18 q 0 {wire}
cw19 ckdiv_n 0 {wire}
cw20 strobe_div_n 0 {wire}
cw21 upd_n 0 {wire}
cw22 q_n 0 {wire}

* a maximum step of 2 ps stops ff runs with a timestep too small
.option method=trap klu
.tran 0.5p {delay+(cycles+1.5)*period} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata offset.txt v(rxin_ref) v(rxin_fb) v(ck_det) v(fb_det) v(q) v(xpd.sample)
.endc
.end
