itadel controller in d_cosim, preset tracking smoke test

.param vdd=0.7
vdd vdd 0 {vdd}

* stimulus
* reset is pulled low after time zero on purpose. d_cosim passes no output
* until its first input event, so the codes would read 0 until the first clock.
vclk clk_div 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
vrst rst_n 0 pwl(0 {vdd} 10p {vdd} 30p 0 4.5n 0 4.52n {vdd})
vpd pd_q 0 pwl(0 {vdd} 50n {vdd} 50.02n 0 62n 0 62.02n {vdd} 68n {vdd} 68.02n 0)

* bridges
aclk [clk_div rst_n pd_q] [clk_div_d rst_n_d pd_q_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* controller
actrl [clk_div_d rst_n_d pd_q_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d lock_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["cosim_ctrl.vvp"] delay=1e-12

aout [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d lock_d]
+ [c5 c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 search lock] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12

.option method=trap
.tran 2p 100n 0 10p

.control
run
let coarse_code = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / v(vdd)
let fine_code = (16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / v(vdd)
meas tran coarse_start find coarse_code at=10n
meas tran fine_start find fine_code at=10n
meas tran coarse_mid find coarse_code at=50n
meas tran fine_mid find fine_code at=50n
meas tran fine_end find fine_code at=99n
meas tran lock_end find v(lock) at=99n
meas tran codes_valid when coarse_code=0.5 rise=1
meas tran search_low find v(search) at=10n
meas tran lock_rise when v(lock)=0.35 rise=1
.endc
.end
