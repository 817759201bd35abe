* one copy of the receiver pair and detector, with the core's own loads

.subckt static_error_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt nfin=16
Npb y b vdd vdd pmos_rvt nfin=16
Nna y a mid vss nmos_rvt nfin=16
Nnb mid b vss vss nmos_rvt nfin=16
.ends

.subckt static_error_inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
.ends

.subckt static_error_pair source_ref source_fb vdd vss

* reference through a copy of the leaf buffer, as in every bench
xsource source_ref ref vdd vss leafbuf
cref ref vss {8f*cspread}
rs_ref ref rxin_ref {200*rspread}
cs_ref rxin_ref vss {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd vss rx

* div8 in tracking, the gate into the first coarse unit
xsearch vdd search vdd vss static_error_inv
xload vss load vdd vss static_error_inv
xdiv8 ck_path ck_path search load gated ckdiv strobe_div upd 0 tok_div vdd vss div8
xline gated vdd line_n vdd vss static_error_nand2
xckdiv_load ckdiv ckdiv_n vdd vss static_error_inv
xstrobe_load strobe_div strobe_div_n vdd vss static_error_inv
xupd_load upd upd_n vdd vss static_error_inv

* feedback through driver, tree and the leaf's resistor
xdrv source_fb trunk vdd vss drv
xtree trunk leaf vdd vss tree
rs_fb leaf rxin_fb {200*rspread}
cs_fb rxin_fb vss {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd vss rx
xrxload_fb fb_path vdd vss rxload

* strobe held high, so that q follows every sample
xstrobe vss strobe vdd vss static_error_inv
xpd ck_det fb_det strobe q vdd vss pd
xq_load q q_n vdd vss static_error_inv
.ends
