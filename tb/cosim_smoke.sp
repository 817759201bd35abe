itadel controller in d_cosim, preset tracking smoke test

.param vdd=0.7
vdd vdd 0 {vdd}

* stimulus
* reset is pulled low after time zero on purpose. d_cosim passes no output
* until its first input event, so the codes would read 0 until the first clock.
vclk clk_div 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
vrst rst_n 0 pwl(0 {vdd} 10p {vdd} 30p 0 4.5n 0 4.52n {vdd})
vregrst reg_rst_n 0 pwl(0 {vdd} 10p {vdd} 30p 0 50p 0 70p {vdd})

* housekeeping clock: five fast edges for the preset writes while rst_n is low, then 100 MHz
vhk clk_hk 0 pwl(0 0 100p 0 110p {vdd} 150p {vdd} 160p 0 200p 0 210p {vdd} 250p {vdd} 260p 0 300p 0 
+ 310p {vdd} 350p {vdd} 360p 0 400p 0 410p {vdd} 450p {vdd} 460p 0 500p 0 510p {vdd} 550p {vdd} 
+ 560p 0 10000p 0 10020p {vdd} 15000p {vdd} 15020p 0 20000p 0 20020p {vdd} 25000p {vdd} 25020p 0 
+ 30000p 0 30020p {vdd} 35000p {vdd} 35020p 0 40000p 0 40020p {vdd} 45000p {vdd} 45020p 0 50000p 0 
+ 50020p {vdd} 55000p {vdd} 55020p 0 60000p 0 60020p {vdd} 65000p {vdd} 65020p 0 70000p 0 
+ 70020p {vdd} 75000p {vdd} 75020p 0 80000p 0 80020p {vdd} 85000p {vdd} 85020p 0 90000p 0 
+ 90020p {vdd} 95000p {vdd} 95020p 0 100000p 0 100020p {vdd} 105000p {vdd} 105020p 0)
vpd pd_q 0 pwl(0 {vdd} 50n {vdd} 50.02n 0 62n 0 62.02n {vdd} 68n {vdd} 68.02n 0)

* bridges
aclk [clk_div clk_hk reg_rst_n rst_n pd_q] [clk_div_d clk_hk_d reg_rst_n_d rst_n_d pd_q_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* controller
actrl [clk_div_d clk_hk_d reg_rst_n_d rst_n_d pd_q_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d load_d lock_d lol_d stuck_d lor_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["cosim_ctrl.vvp"] delay=1e-12

aout [c5_d c4_d c3_d c2_d c1_d c0_d f4_d f3_d f2_d f1_d f0_d search_d load_d lock_d lol_d stuck_d lor_d]
+ [c5 c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 search load lock lol stuck lor] to_analog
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
meas tran stuck_end find v(stuck) at=99n
meas tran lor_end find v(lor) at=99n
.endc
.end
