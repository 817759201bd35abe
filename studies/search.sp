search bench: div8 gate in search, the rest of the path an ideal delay, detector sample per frame
* defaults sit above the header so that --param values, written into the header, win
.param period=250p delay=1p frames=3.5 start=200p
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

.subckt search_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt nfin=16
Npb y b vdd vdd pmos_rvt nfin=16
Nna y a mid vss nmos_rvt nfin=16
Nnb mid b vss vss nmos_rvt nfin=16
.ends

.subckt search_inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* reference side as in the core
vref source_ref 0 pulse({vdd} 0 {start} 20p 20p {period/2-20p} {period})
xsource source_ref ref vdd vss leafbuf
cref ref 0 {8f*cspread}
rs_ref ref rxin_ref {200*rspread}
cs_ref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd vss rx

* div8 held in search, gated output into a coarse line input
xsearch vss search vdd vss search_inv
xload vss load vdd vss search_inv
xdiv8 ck_path ck_path search load gated ckdiv strobe upd 0 tok_div vdd vss div8
xline gated vdd line_n vdd vss search_nand2
xckdiv_load ckdiv ckdiv_n vdd vss search_inv
xupd_load upd upd_n vdd vss search_inv

* Stand-in for line, driver and tree. The delay is ideal and lives only here, because the
* path must reach 0.1 and 7.5 periods. XSPICE parts default to 1 ns delays, so every one is set.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ideal_delay d_buffer(rise_delay={delay} fall_delay={delay} input_load=1e-15)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
ato_digital [line_n] [line_digital] to_digital
adelay line_digital delayed_digital ideal_delay
ato_analog [delayed_digital] [delayed] to_analog

* leaf-like buffer into the feedback receiver
xleaf delayed leaf vdd vss leafbuf
cleaf leaf 0 {8f*cspread}
rs_fb leaf rxin_fb {200*rspread}
cs_fb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd vss rx

xpd ck_det fb_det strobe q vdd vss pd
xq_load q q_n vdd vss search_inv

* top-level wire load
cw1 ref 0 {wire}
cw2 rxin_ref 0 {wire}
cw3 ck_path 0 {wire}
cw4 ck_det 0 {wire}
cw5 search 0 {wire}
cw5b load 0 {wire}
cw6 gated 0 {wire}
cw7 line_n 0 {wire}
cw8 ckdiv 0 {wire}
cw9 strobe 0 {wire}
cw10 upd 0 {wire}
cw11 delayed 0 {wire}
cw12 leaf 0 {wire}
cw13 rxin_fb 0 {wire}
cw14 fb_path 0 {wire}
cw15 fb_det 0 {wire}
cw16 q 0 {wire}
cw17 ckdiv_n 0 {wire}
cw18 upd_n 0 {wire}
cw19 q_n 0 {wire}

* a maximum step of 2 ps stops ff runs with a timestep too small
.option method=trap klu
.tran 0.5p {start+frames*8*period+delay} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata search.txt v(rxin_ref) v(rxin_fb) v(gated) v(ckdiv) v(strobe) v(q) v(xpd.sample)
.endc
.end
