* behavioural stand-ins for the analog cells, same ports as the cells
* Delays are parameters fitted to the cells at a corner. XSPICE primitives default to 1 ns, so every
* primitive here is given its delay, and the bridges' own 4 ps (1 ps in, half of a 4 ps edge out and 1 ps of
* sampling by the next adc_bridge, as measured on the line bench) is taken off.
* XSPICE raises every delay below 1 ps to 1 ps, so each multiplexer stage costs 1 ps and the gate's and-or
* pair 2 ps, which are taken off the block's base delay. The 4 ps output edge keeps that overhead below the
* shortest base delay at tt (the coarse line at code 0, about 11 ps).

.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=4p t_fall=4p)
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model beh_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.param beh_bridge=4p beh_gate_pair=2p beh_mux=1p

.subckt rx_beh in outa outb vdd vss
aadc [in] [ind] beh_adc
abuf ind outd beh_rx_delay
.model beh_rx_delay d_buffer(rise_delay={beh_rx_rise-beh_bridge} fall_delay={beh_rx_fall-beh_bridge})
adac [outd outd] [outa outb] beh_dac
.ends

.subckt drv_beh in out vdd vss
aadc [in] [ind] beh_adc
abuf ind outd beh_drv_delay
.model beh_drv_delay d_buffer(rise_delay={beh_drv_rise-beh_bridge} fall_delay={beh_drv_fall-beh_bridge})
adac [outd] [out] beh_dac
.ends

.subckt tree_beh in leaf vdd vss
aadc [in] [ind] beh_adc
abuf ind outd beh_tree_delay
.model beh_tree_delay d_buffer(rise_delay={beh_tree_rise-beh_bridge} fall_delay={beh_tree_fall-beh_bridge})
adac [outd] [leaf] beh_dac
.ends

* count n after each ck edge, edge 0 giving n = 0; outputs decoded one edge early and registered
.subckt div8_beh ck ckin search load gated ckdiv strobe upd par tok vdd vss
aadc [ck ckin search load] [ckd ckind searchd loadd] beh_adc
acnt0 q0b ckd NULL NULL q0 q0b beh_dff
acnt1 q1b q0b NULL NULL q1 q1b beh_dff
acnt2 q2b q1b NULL NULL q2 q2b beh_dff

* decode of the current count
an3 [q2b q1 q0] is3 beh_and
an5 [q2 q1b q0] is5 beh_and
an6 [q2 q1 q0b] is6 beh_and
ahigh [q1b q0b] notthree beh_or
an012 [q2b notthree] is012 beh_and
an7 [q2 q1 q0] is7 beh_and
adivnext [is7 is012] divnext beh_or
aupdload [is3 loadd] updnext beh_and

aregdiv divnext ckd NULL NULL ckdivd ckdivb beh_dff
aregupd updnext ckd NULL NULL updd updb beh_dff
aregstr is6 ckd NULL NULL strobed strobeb beh_dff
ackb ckd ckdb beh_inv
aregwin is5 ckdb NULL NULL window windowb beh_dff
areghold is5 ckd NULL NULL hold holdb beh_dff
aregsrch searchd ckd NULL NULL searchs searchsb beh_dff

* the window opens and closes on falling edges, so it spans edge 6 and never a high phase
* gate: ckin through one path in both modes, a held pulse in search only
atrack [ckind searchsb] passtrack beh_and
awin [ckind window] passwin beh_and
aholdsearch [hold searchs] holdsearch beh_and
agate [passtrack passwin holdsearch] gatedd0 beh_or
agdel gatedd0 gatedd beh_gate_delay
.model beh_gate_delay d_buffer(rise_delay={beh_gate_rise-beh_bridge-beh_gate_pair} fall_delay={beh_gate_fall-beh_bridge-beh_gate_pair})
* tok is upd here: the stand-ins load whole codes, so the half period of par does not arise
adac [gatedd ckdivd strobed updd updd] [gated ckdiv strobe upd tok] beh_dac
.ends

.subckt coarse_beh in out c0 c1 c2 c3 c4 c5 upd vdd vss search
aadc [in c0 c1 c2 c3 c4 c5 upd] [ind d0 d1 d2 d3 d4 d5 updd] beh_adc
al0 d0 updd NULL NULL k0 k0b beh_latch
al1 d1 updd NULL NULL k1 k1b beh_latch
al2 d2 updd NULL NULL k2 k2b beh_latch
al3 d3 updd NULL NULL k3 k3b beh_latch
al4 d4 updd NULL NULL k4 k4b beh_latch
al5 d5 updd NULL NULL k5 k5b beh_latch
abase ind s0 beh_c0
.model beh_c0 d_buffer(rise_delay={beh_coarse0_rise-beh_bridge-6*beh_mux} fall_delay={beh_coarse0_fall-beh_bridge-6*beh_mux})
xb0 s0 k0 k0b s1 beh_stage step={beh_coarse_step}
xb1 s1 k1 k1b s2 beh_stage step={2*beh_coarse_step}
xb2 s2 k2 k2b s3 beh_stage step={4*beh_coarse_step}
xb3 s3 k3 k3b s4 beh_stage step={8*beh_coarse_step}
xb4 s4 k4 k4b s5 beh_stage step={16*beh_coarse_step}
xb5 s5 k5 k5b s6 beh_stage step={32*beh_coarse_step}
adac [s6] [out] beh_dac
.ends

.subckt fine_beh in out f0 f1 f2 f3 f4 upd tok par vdd vss
aadc [in f0 f1 f2 f3 f4 upd] [ind d0 d1 d2 d3 d4 updd] beh_adc
al0 d0 updd NULL NULL k0 k0b beh_latch
al1 d1 updd NULL NULL k1 k1b beh_latch
al2 d2 updd NULL NULL k2 k2b beh_latch
al3 d3 updd NULL NULL k3 k3b beh_latch
al4 d4 updd NULL NULL k4 k4b beh_latch
abase ind s0 beh_f0
.model beh_f0 d_buffer(rise_delay={beh_fine0_rise-beh_bridge-5*beh_mux} fall_delay={beh_fine0_fall-beh_bridge-5*beh_mux})
xb0 s0 k0 k0b s1 beh_stage step={beh_fine_step}
xb1 s1 k1 k1b s2 beh_stage step={2*beh_fine_step}
xb2 s2 k2 k2b s3 beh_stage step={4*beh_fine_step}
xb3 s3 k3 k3b s4 beh_stage step={8*beh_fine_step}
xb4 s4 k4 k4b s5 beh_stage step={16*beh_fine_step}
adac [s5] [out] beh_dac
.ends

.subckt beh_stage a sel selb y step=1p
adly a late beh_step_delay
.model beh_step_delay d_buffer(rise_delay={step} fall_delay={step})
amux [a late sel] y beh_mux
.ends

* y = sel ? b : a for inputs [a b sel], first input the least significant bit of the index
.model beh_mux d_lut(rise_delay=1e-12 fall_delay=1e-12 table_values="01010011")

* sample at the rising ck edge, kept on the falling edge while strobe is high
.subckt pd_beh ck d strobe q vdd vss
aadc [ck d strobe] [ckd0 dd0 strobed] beh_adc
ackdel ckd0 ckd beh_pd_ck
.model beh_pd_ck d_buffer(rise_delay={beh_pd_ck} fall_delay={beh_pd_ck})
addel dd0 dd beh_pd_d
.model beh_pd_d d_buffer(rise_delay={beh_pd_d} fall_delay={beh_pd_d})
asample dd ckd NULL NULL sample sampleb beh_dff
ackb ckd ckdb beh_inv
astrb strobed strobeb beh_inv
akeep [sample strobed] take beh_and
ahold [qd strobeb] keep beh_and
anext [take keep] qnext beh_or
acap qnext ckdb NULL NULL qd qdb beh_dff
adac [qd] [q] beh_dac
.ends
