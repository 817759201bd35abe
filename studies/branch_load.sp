receiver branch loads: div8 in tracking against the rxload dummy, the dummy with followers, and none
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

* rxload with div8's next stages on ckn (6+6 rvt) and on gate_na (the second NAND, hold_n high)
.subckt rxload_followers ck vdd vss
Npck1 ckn ck vdd vdd pmos_rvt nfin=4
Nnck1 ckn ck vss vss nmos_rvt nfin=4
Npgate_aa gate_na ck vdd vdd pmos_lvt nfin=8
Npgate_ab gate_na vdd vdd vdd pmos_lvt nfin=8
Nngate_aa gate_na ck gate_a_mid vss nmos_lvt nfin=9
Nngate_ab gate_a_mid vdd vss vss nmos_lvt nfin=14
Npck2 ckp ckn vdd vdd pmos_rvt nfin=6
Nnck2 ckp ckn vss vss nmos_rvt nfin=6
Npgate_ba gated gate_na vdd vdd pmos_lvt nfin=14
Npgate_bb gated vdd vdd vdd pmos_lvt nfin=14
Nngate_ba gated gate_na gate_b_mid vss nmos_lvt nfin=14
Nngate_bb gate_b_mid vdd vss vss nmos_lvt nfin=18
Cw1 ckn 0 {wire}
Cw2 gate_na 0 {wire}
Cw3 gate_a_mid 0 {wire}
Cw4 ckp 0 {wire}
Cw5 gated 0 {wire}
Cw6 gate_b_mid 0 {wire}
.ends

.subckt branch_nand16 a b y vdd vss
Npa y a vdd vdd pmos_rvt nfin=16
Npb y b vdd vdd pmos_rvt nfin=16
Nna y a mid vss nmos_rvt nfin=16
Nnb mid b vss vss nmos_rvt nfin=16
.ends

.subckt branch_inv4 a y vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
.ends

* div8 in tracking with the loads of the offset bench's pair
.subckt branch_div8 ck vdd vss
xsearch vdd search vdd vss branch_inv4
xload vss load vdd vss branch_inv4
xdiv8 ck ck search load gated ckdiv strobe upd 0 tok_div vdd vss div8
xline gated vdd line_n vdd vss branch_nand16
xckdiv ckdiv ckdiv_n vdd vss branch_inv4
xstrobe strobe strobe_n vdd vss branch_inv4
xupd upd upd_n vdd vss branch_inv4
Cw1 gated 0 {wire}
Cw2 ckdiv 0 {wire}
Cw3 strobe 0 {wire}
Cw4 upd 0 {wire}
Cw5 search 0 {wire}
Cw6 load 0 {wire}
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* one input through a copy of the leaf buffer into four receivers
vsource source 0 pulse({vdd} 0 400p 20p 20p 105p 250p)
xsource source ref vdd 0 leafbuf
cref ref 0 {8f*cspread}
rs ref rxin {200*rspread}
cs rxin 0 {2f*cspread}

xrx_div8 rxin path_div8 det_div8 vdd 0 rx
xload_div8 path_div8 vdd 0 branch_div8
xrx_rxload rxin path_rxload det_rxload vdd 0 rx
xload_rxload path_rxload vdd 0 rxload
xrx_followers rxin path_followers det_followers vdd 0 rx
xload_followers path_followers vdd 0 rxload_followers
xrx_bare rxin path_bare det_bare vdd 0 rx

* each det branch into a detector-sized inverter
xdet_div8 det_div8 det_div8_n vdd 0 branch_inv4
xdet_rxload det_rxload det_rxload_n vdd 0 branch_inv4
xdet_followers det_followers det_followers_n vdd 0 branch_inv4
xdet_bare det_bare det_bare_n vdd 0 branch_inv4

Cw1 ref 0 {wire}
Cw2 rxin 0 {wire}
Cw3 path_div8 0 {wire}
Cw4 path_rxload 0 {wire}
Cw5 path_followers 0 {wire}
Cw6 path_bare 0 {wire}
Cw7 det_div8 0 {wire}
Cw8 det_rxload 0 {wire}
Cw9 det_followers 0 {wire}
Cw10 det_bare 0 {wire}

.option method=trap klu rshunt=1e12
.tran 0.25p 4.4n 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata branch_load.txt v(rxin) v(path_div8) v(path_rxload) v(path_followers) v(path_bare) v(det_div8) v(det_rxload) v(det_followers) v(det_bare)
.endc
.end
