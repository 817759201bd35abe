* power bench: analog core at 4.0 GHz in tracking, codes held, each block on its own sensed supply
.include header.spice
.include cells.spice

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* one 0 V sense source a block; the source buffer and the bridges stay off them
vrx vdd vdd_rx 0
vdiv8 vdd vdd_div8 0
vcoarse vdd vdd_coarse 0
vfine vdd vdd_fine 0
vdrv vdd vdd_drv 0
vtree vdd vdd_tree 0
vpd vdd vdd_pd 0
vrxload vdd vdd_rxload 0

* reference through a copy of the leaf buffer, so that it has the leaf's edge
vsource source 0 pulse({vdd} 0 {tref/4} 20p 20p {tref/2-20p} {tref})
xsource source ref vdd 0 leafbuf
Csource ref 0 {8f*cspread}

xcore ref leaf c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 search load par ckdiv q
+ vdd_rx vdd_div8 vdd_coarse vdd_fine vdd_drv vdd_tree vdd_pd vdd_rxload 0 itadel_core_power

* top-level wire load
Cw1 ref 0 {0.15f*cspread*wirescale}
Cw2 leaf 0 {0.15f*cspread*wirescale}
Cw3 ckdiv 0 {0.15f*cspread*wirescale}
Cw4 q 0 {0.15f*cspread*wirescale}
Cw5 load 0 {0.15f*cspread*wirescale}

* codes change just after ckdiv rises, as the controller's do
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model seq_codes d_cosim simulation="ivlng" sim_args=["code_sequence.vvp"] delay=1e-12
aclock [ckdiv] [ckdiv_d] seq_adc
acodes [ckdiv_d] [c0_d c1_d c2_d c3_d c4_d c5_d f0_d f1_d f2_d f3_d f4_d search_d load_d par_d] seq_codes
adrive [c0_d c1_d c2_d c3_d c4_d c5_d f0_d f1_d f2_d f3_d f4_d search_d load_d par_d]
+ [c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 search load par] seq_dac

.save v(vdd) v(ckdiv) v(xcore.rxin_ref) v(xcore.rxin_fb) v(xcore.upd)
.save i(vrx) i(vdiv8) i(vcoarse) i(vfine) i(vdrv) i(vtree) i(vpd) i(vrxload)

.option method=trap klu
.include frames.spice
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt v(vdd) v(ckdiv) v(xcore.rxin_ref) v(xcore.rxin_fb) v(xcore.upd) i(vrx) i(vdiv8) i(vcoarse) i(vfine) i(vdrv) i(vtree) i(vpd) i(vrxload)
.endc
.end
