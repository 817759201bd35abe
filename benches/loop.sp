* loop bench: analog core with the controller acting through d_cosim, preset through its registers and started in tracking
.include header.spice
.include cells.spice
.include loop_params.spice

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* reference through a copy of the leaf buffer, so that it has the leaf's edge
vsource source 0 pulse({vdd} 0 {tref/4} 20p 20p {tref/2-20p} {tref})
xsource source ref vdd 0 leafbuf
Csource ref 0 {8f*cspread}

xcore ref leaf c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 search load par ckdiv q vdd 0 itadel_core

* top-level wire load
Cw1 ref 0 {0.15f*cspread*wirescale}
Cw2 leaf 0 {0.15f*cspread*wirescale}
Cw3 ckdiv 0 {0.15f*cspread*wirescale}
Cw4 q 0 {0.15f*cspread*wirescale}
Cw5 load 0 {0.15f*cspread*wirescale}

* controller; both resets are pulsed at once because d_cosim drives nothing before its first input event.
* clk_hk (in loop_params.spice) gives five fast edges for the preset writes while the loop is held, then 100 MHz.
vreset reset 0 pwl(0 {vdd} 10p {vdd} 12p 0 {trelease} 0 {trelease+10p} {vdd})
vregreset regreset 0 pwl(0 {vdd} 10p {vdd} 12p 0 {treg} 0 {treg+2p} {vdd})
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["cosim_ctrl.vvp"] delay=1e-12
asense [ckdiv hk regreset reset q] [ckdiv_d hk_d regreset_d reset_d q_d] ctrl_adc
actrl [ckdiv_d hk_d regreset_d reset_d q_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d load_d par_d lock_d lol_d stuck_d lor_d] ctrl_cosim
adrive [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d load_d par_d lock_d lol_d stuck_d lor_d]
+ [c5 c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 search load par lock lol stuck lor] ctrl_dac

* only the written vectors are kept, because a long run otherwise holds every node in memory
.save v(xcore.rxin_ref) v(xcore.rxin_fb) v(ckdiv) v(lock) v(search) v(load) v(lol) v(stuck) v(lor) v(q)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(f0) v(f1) v(f2) v(f3) v(f4)

.option method=trap klu
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(xcore.rxin_ref) v(xcore.rxin_fb) v(ckdiv) v(lock) v(search) v(load) v(lol) v(stuck) v(lor) v(q) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(f0) v(f1) v(f2) v(f3) v(f4)
.endc
.end
