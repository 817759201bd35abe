rx delay and pair skew at 4 GHz with leaf-like drive
.include header.spice
.include cells.spice

.subckt leaf_drive a y vdd vss
Nn y a vss vss nmos_rvt nfin=6
Np y a vdd vdd pmos_rvt nfin=6
Cload y 0 {8f*cspread}
.ends

* one 4+4 inverter stands for a div8 or pd clock pin
.subckt pin_load a vdd vss
Nn y a vss vss nmos_rvt nfin=4
Np y a vdd vdd pmos_rvt nfin=4
Cnext y 0 {1f*cspread}
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0 20p 20p 105p 250p)

* reference side
xdrive_ref clk leaf_ref vdd vss leaf_drive
Cwire_leaf_ref leaf_ref 0 {0.15f*cspread*wirescale}
Rs_ref leaf_ref in_ref {200*rspread}
Cs_ref in_ref 0 {2f*cspread}
xrx_ref in_ref ref_a ref_b vdd vss rx
xdiv8_ck ref_a vdd vss pin_load
xdiv8_ckin ref_a vdd vss pin_load
xpd_ck ref_b vdd vss pin_load

* feedback side, outa carries only its own wire
xdrive_fb clk leaf_fb vdd vss leaf_drive
Cwire_leaf_fb leaf_fb 0 {0.15f*cspread*wirescale}
Rs_fb leaf_fb in_fb {200*rspread}
Cs_fb in_fb 0 {2f*cspread}
xrx_fb in_fb fb_a fb_b vdd vss rx
xpd_d fb_b vdd vss pin_load

* both outputs equally loaded
xdrive_even clk leaf_even vdd vss leaf_drive
Cwire_leaf_even leaf_even 0 {0.15f*cspread*wirescale}
Rs_even leaf_even in_even {200*rspread}
Cs_even in_even 0 {2f*cspread}
xrx_even in_even even_a even_b vdd vss rx
xeven_a even_a vdd vss pin_load
xeven_b even_b vdd vss pin_load

* switching threshold
* the up and down ramp crossings are averaged to cancel the stage delay
vramp in_ramp 0 pwl(0 0 600p {vdd} 1200p 0)
xrx_ramp in_ramp ramp_a ramp_b vdd vss rx

Cwire_in_ref in_ref 0 {0.15f*cspread*wirescale}
Cwire_ref_a ref_a 0 {0.15f*cspread*wirescale}
Cwire_ref_b ref_b 0 {0.15f*cspread*wirescale}
Cwire_in_fb in_fb 0 {0.15f*cspread*wirescale}
Cwire_fb_a fb_a 0 {0.15f*cspread*wirescale}
Cwire_fb_b fb_b 0 {0.15f*cspread*wirescale}
Cwire_in_even in_even 0 {0.15f*cspread*wirescale}
Cwire_even_a even_a 0 {0.15f*cspread*wirescale}
Cwire_even_b even_b 0 {0.15f*cspread*wirescale}

.option method=trap
.tran 0.1p 1.25n 0 0.5p

* edges of the fourth cycle, named by the edge at the receiver input
.meas tran ref_a_rise trig v(in_ref) val={vdd/2} rise=4 targ v(ref_a) val={vdd/2} rise=4
.meas tran ref_a_fall trig v(in_ref) val={vdd/2} fall=4 targ v(ref_a) val={vdd/2} fall=4
.meas tran ref_b_rise trig v(in_ref) val={vdd/2} rise=4 targ v(ref_b) val={vdd/2} rise=4
.meas tran ref_b_fall trig v(in_ref) val={vdd/2} fall=4 targ v(ref_b) val={vdd/2} fall=4
.meas tran fb_a_rise trig v(in_fb) val={vdd/2} rise=4 targ v(fb_a) val={vdd/2} rise=4
.meas tran fb_a_fall trig v(in_fb) val={vdd/2} fall=4 targ v(fb_a) val={vdd/2} fall=4
.meas tran fb_b_rise trig v(in_fb) val={vdd/2} rise=4 targ v(fb_b) val={vdd/2} rise=4
.meas tran fb_b_fall trig v(in_fb) val={vdd/2} fall=4 targ v(fb_b) val={vdd/2} fall=4
.meas tran even_a_rise trig v(in_even) val={vdd/2} rise=4 targ v(even_a) val={vdd/2} rise=4
.meas tran even_a_fall trig v(in_even) val={vdd/2} fall=4 targ v(even_a) val={vdd/2} fall=4
.meas tran even_b_rise trig v(in_even) val={vdd/2} rise=4 targ v(even_b) val={vdd/2} rise=4
.meas tran even_b_fall trig v(in_even) val={vdd/2} fall=4 targ v(even_b) val={vdd/2} fall=4

* first stage of the reference receiver
.meas tran first_rise trig v(in_ref) val={vdd/2} rise=4 targ v(xrx_ref.inverted) val={vdd/2} fall=4
.meas tran first_fall trig v(in_ref) val={vdd/2} fall=4 targ v(xrx_ref.inverted) val={vdd/2} rise=4

.meas tran threshold_up find v(in_ramp) when v(xrx_ramp.inverted)={vdd/2} fall=1
.meas tran threshold_down find v(in_ramp) when v(xrx_ramp.inverted)={vdd/2} rise=1

* input edge, 20 to 80 percent
.meas tran in_rise_time trig v(in_ref) val={0.2*vdd} rise=4 targ v(in_ref) val={0.8*vdd} rise=4
.meas tran in_fall_time trig v(in_ref) val={0.8*vdd} fall=4 targ v(in_ref) val={0.2*vdd} fall=4

* figures in ps, delay on the loaded path branch
.meas tran rx_rise_ps param='ref_a_rise*1e12'
.meas tran rx_fall_ps param='ref_a_fall*1e12'
.meas tran rx_first_rise_ps param='first_rise*1e12'
.meas tran rx_first_fall_ps param='first_fall*1e12'
.meas tran rx_rise_fall_ps param='(ref_a_rise-ref_a_fall)*1e12'
.meas tran rx_load_skew_rise_ps param='(ref_a_rise-ref_b_rise)*1e12'
.meas tran rx_even_skew_rise_ps param='(even_a_rise-even_b_rise)*1e12'
.meas tran rx_even_skew_fall_ps param='(even_a_fall-even_b_fall)*1e12'
.meas tran rx_pair_skew_rise_ps param='(fb_b_rise-ref_b_rise)*1e12'
.meas tran rx_pair_skew_fall_ps param='(fb_b_fall-ref_b_fall)*1e12'
.meas tran rx_threshold_offset_mv param='((threshold_up+threshold_down)/2-vdd/2)*1e3'

.end
