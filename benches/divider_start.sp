* divider start: the reference receiver, div8 and the controller of the loop deck, from the same supply ramp, source and resets
.include header.spice
.include cells.spice
.include loop_params.spice

vdd vdd 0 pwl(0 0 100p {vdd})

vsource source 0 pulse({vdd} 0 {tref/4} 20p 20p {tref/2-20p} {tref})
xsource source ref vdd 0 leafbuf
Csource ref 0 {8f*cspread}

Rref ref rxin_ref {200*rspread}
Cref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd 0 rx
xdiv8 ck_path ck_path search load gated ckdiv strobe upd 0 tok_div vdd 0 div8

* the gate and the detector as loads, and no sample before the first frame
xgate_load gated vdd 0 pin_load
xstrobe_load strobe vdd 0 pin_load
xdet_load ck_det vdd 0 pin_load
vq q 0 0
Cw1 ref 0 {0.15f*cspread*wirescale}
Cw3 ckdiv 0 {0.15f*cspread*wirescale}
Cw5 load 0 {0.15f*cspread*wirescale}

.subckt pin_load a vdd vss
Np y a vdd vdd pmos_rvt nfin=4
Nn y a vss vss nmos_rvt nfin=4
.ends

vreset reset 0 pwl(0 {vdd} 10p {vdd} 12p 0 {trelease} 0 {trelease+10p} {vdd})
vregreset regreset 0 pwl(0 {vdd} 10p {vdd} 12p 0 {treg} 0 {treg+2p} {vdd})
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["cosim_ctrl.vvp"] delay=1e-12
asense [ckdiv hk regreset reset q] [ckdiv_d hk_d regreset_d reset_d q_d] ctrl_adc
actrl [ckdiv_d hk_d regreset_d reset_d q_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d load_d par_d lock_d lol_d stuck_d lor_d] ctrl_cosim
adrive [search_d load_d] [search load] ctrl_dac

.option method=trap klu
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider_start.txt v(ckdiv) v(search) v(load)
.endc
.end
