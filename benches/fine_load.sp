fine line code loads under a running 4 GHz clock
.include header.spice
.include cells.spice

* code and upd buffers
.subckt buffer a y vdd vss
Nn1 mid a vss vss nmos_rvt nfin=2
Np1 mid a vdd vdd pmos_rvt nfin=2
Nn2 y mid vss vss nmos_rvt nfin=2
Np2 y mid vdd vdd pmos_rvt nfin=2
.ends

* coarse line output, a NAND2 of 16+16 fins
.subckt line_driver a y vdd vss
Nn1 mid a vss vss nmos_rvt nfin=4
Np1 mid a vdd vdd pmos_rvt nfin=4
Nna y mid stack vss nmos_rvt nfin=16
Nnb stack vdd vss vss nmos_rvt nfin=16
Npa y mid vdd vdd pmos_rvt nfin=16
Npb y vdd vdd vdd pmos_rvt nfin=16
.ends

* first inverter of the driver and its load
.subckt next_stage a y vdd vss
Nn1 mid a vss vss nmos_rvt nfin=4
Np1 mid a vdd vdd pmos_rvt nfin=4
Nn2 y mid vss vss nmos_rvt nfin=16
Np2 y mid vdd vdd pmos_rvt nfin=16
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* clock through the coarse line's output stage
vclock clock_src 0 pwl(0.0p 0 200.0p 0 220.0p {vdd} 325.0p {vdd} 345.0p 0 450.0p 0 470.0p {vdd} 575.0p {vdd} 595.0p 0 700.0p 0 720.0p {vdd} 825.0p {vdd} 845.0p 0 950.0p 0 970.0p {vdd} 1075.0p {vdd} 1095.0p 0 1200.0p 0 1220.0p {vdd} 1325.0p {vdd} 1345.0p 0 1450.0p 0 1470.0p {vdd} 1575.0p {vdd} 1595.0p 0 1700.0p 0 1720.0p {vdd} 1825.0p {vdd} 1845.0p 0 1950.0p 0 1970.0p {vdd} 2075.0p {vdd} 2095.0p 0 2200.0p 0 2220.0p {vdd} 2325.0p {vdd} 2345.0p 0 2450.0p 0 2470.0p {vdd} 2575.0p {vdd} 2595.0p 0 2700.0p 0 2720.0p {vdd} 2825.0p {vdd} 2845.0p 0 2950.0p 0 2970.0p {vdd} 3075.0p {vdd} 3095.0p 0 3200.0p 0 3220.0p {vdd} 3325.0p {vdd} 3345.0p 0 3450.0p 0 3470.0p {vdd} 3575.0p {vdd} 3595.0p 0 3700.0p 0 3720.0p {vdd} 3825.0p {vdd} 3845.0p 0 3950.0p 0 3970.0p {vdd} 4075.0p {vdd} 4095.0p 0 4200.0p 0 4220.0p {vdd} 4325.0p {vdd} 4345.0p 0 4450.0p 0 4470.0p {vdd} 4575.0p {vdd} 4595.0p 0 4700.0p 0 4720.0p {vdd} 4825.0p {vdd} 4845.0p 0 4950.0p 0 4970.0p {vdd} 5075.0p {vdd} 5095.0p 0 5200.0p 0 5220.0p {vdd} 5325.0p {vdd} 5345.0p 0 5450.0p 0 5470.0p {vdd} 5575.0p {vdd} 5595.0p 0 5700.0p 0 5720.0p {vdd} 5825.0p {vdd} 5845.0p 0 5950.0p 0 5970.0p {vdd} 6075.0p {vdd} 6095.0p 0 6200.0p 0 6220.0p {vdd} 6325.0p {vdd} 6345.0p 0 6450.0p 0 6470.0p {vdd} 6575.0p {vdd} 6595.0p 0 6700.0p 0 6720.0p {vdd} 6825.0p {vdd} 6845.0p 0 6950.0p 0 6970.0p {vdd} 7075.0p {vdd} 7095.0p 0 7200.0p 0 7220.0p {vdd} 7325.0p {vdd} 7345.0p 0 7450.0p 0 7470.0p {vdd} 7575.0p {vdd} 7595.0p 0 7700.0p 0 7720.0p {vdd} 7825.0p {vdd} 7845.0p 0 7950.0p 0 7970.0p {vdd} 8075.0p {vdd} 8095.0p 0 8200.0p 0 8220.0p {vdd} 8325.0p {vdd} 8345.0p 0 8450.0p 0 8470.0p {vdd} 8575.0p {vdd} 8595.0p 0 8700.0p 0 8720.0p {vdd} 8825.0p {vdd} 8845.0p 0 8950.0p 0 8970.0p {vdd} 9075.0p {vdd} 9095.0p 0 9200.0p 0 9220.0p {vdd} 9325.0p {vdd} 9345.0p 0 9450.0p 0 9470.0p {vdd} 9575.0p {vdd} 9595.0p 0 9700.0p 0 9720.0p {vdd} 9825.0p {vdd} 9845.0p 0 9950.0p 0 9970.0p {vdd} 10075.0p {vdd} 10095.0p 0 10200.0p 0 10220.0p {vdd} 10325.0p {vdd} 10345.0p 0 10450.0p 0 10470.0p {vdd} 10575.0p {vdd} 10595.0p 0 10700.0p 0 10720.0p {vdd} 10825.0p {vdd} 10845.0p 0 10950.0p 0 10970.0p {vdd} 11075.0p {vdd} 11095.0p 0 11200.0p 0 11220.0p {vdd} 11325.0p {vdd} 11345.0p 0 11450.0p 0 11470.0p {vdd} 11575.0p {vdd} 11595.0p 0 11700.0p 0 11720.0p {vdd} 11825.0p {vdd} 11845.0p 0 11950.0p 0 11970.0p {vdd} 12075.0p {vdd} 12095.0p 0 12200.0p 0 12220.0p {vdd} 12325.0p {vdd} 12345.0p 0 12450.0p 0 12470.0p {vdd} 12575.0p {vdd} 12595.0p 0 12700.0p 0 12720.0p {vdd} 12825.0p {vdd} 12845.0p 0 12950.0p 0 12970.0p {vdd} 13075.0p {vdd} 13095.0p 0 13200.0p 0 13220.0p {vdd} 13325.0p {vdd} 13345.0p 0 13450.0p 0 13470.0p {vdd} 13575.0p {vdd} 13595.0p 0 13700.0p 0 13720.0p {vdd} 13825.0p {vdd} 13845.0p 0 13950.0p 0 13970.0p {vdd} 14075.0p {vdd} 14095.0p 0 14200.0p 0 14220.0p {vdd} 14325.0p {vdd} 14345.0p 0 14450.0p 0 14470.0p {vdd} 14575.0p {vdd} 14595.0p 0 14700.0p 0 14720.0p {vdd} 14825.0p {vdd} 14845.0p 0 14950.0p 0 14970.0p {vdd} 15075.0p {vdd} 15095.0p 0 15200.0p 0 15220.0p {vdd} 15325.0p {vdd} 15345.0p 0 15450.0p 0 15470.0p {vdd} 15575.0p {vdd} 15595.0p 0 15700.0p 0 15720.0p {vdd} 15825.0p {vdd} 15845.0p 0 15950.0p 0 15970.0p {vdd} 16075.0p {vdd} 16095.0p 0 16200.0p 0 16220.0p {vdd} 16325.0p {vdd} 16345.0p 0 16450.0p 0 16470.0p {vdd} 16575.0p {vdd} 16595.0p 0 16700.0p 0 16720.0p {vdd} 16825.0p {vdd} 16845.0p 0 16950.0p 0 16970.0p {vdd} 17075.0p {vdd} 17095.0p 0 17200.0p 0 17220.0p {vdd} 17325.0p {vdd} 17345.0p 0 17450.0p 0 17470.0p {vdd} 17575.0p {vdd} 17595.0p 0 17700.0p 0 17720.0p {vdd} 17825.0p {vdd} 17845.0p 0 17950.0p 0 17970.0p {vdd} 18075.0p {vdd} 18095.0p 0 18200.0p 0 18220.0p {vdd} 18325.0p {vdd} 18345.0p 0 18450.0p 0 18470.0p {vdd} 18575.0p {vdd} 18595.0p 0 18700.0p 0 18720.0p {vdd} 18825.0p {vdd} 18845.0p 0 18950.0p 0 18970.0p {vdd} 19075.0p {vdd} 19095.0p 0 19200.0p 0 19220.0p {vdd} 19325.0p {vdd} 19345.0p 0 19450.0p 0 19470.0p {vdd} 19575.0p {vdd} 19595.0p 0 19700.0p 0 19720.0p {vdd} 19825.0p {vdd} 19845.0p 0 19950.0p 0 19970.0p {vdd} 20075.0p {vdd} 20095.0p 0 20200.0p 0 20220.0p {vdd} 20325.0p {vdd} 20345.0p 0 20450.0p 0 20470.0p {vdd} 20575.0p {vdd} 20595.0p 0 20700.0p 0 20720.0p {vdd} 20825.0p {vdd} 20845.0p 0 20950.0p 0 20970.0p {vdd} 21075.0p {vdd} 21095.0p 0 21200.0p 0 21220.0p {vdd} 21325.0p {vdd} 21345.0p 0 21450.0p 0 21470.0p {vdd} 21575.0p {vdd} 21595.0p 0 21700.0p 0 21720.0p {vdd} 21825.0p {vdd} 21845.0p 0 21950.0p 0 21970.0p {vdd} 22075.0p {vdd} 22095.0p 0 22200.0p 0 22220.0p {vdd} 22325.0p {vdd} 22345.0p 0 22450.0p 0 22470.0p {vdd} 22575.0p {vdd} 22595.0p 0 22700.0p 0 22720.0p {vdd} 22825.0p {vdd} 22845.0p 0 22950.0p 0 22970.0p {vdd} 23075.0p {vdd} 23095.0p 0 23200.0p 0 23220.0p {vdd} 23325.0p {vdd} 23345.0p 0 23450.0p 0 23470.0p {vdd} 23575.0p {vdd} 23595.0p 0 23700.0p 0 23720.0p {vdd} 23825.0p {vdd} 23845.0p 0 23950.0p 0 23970.0p {vdd} 24075.0p {vdd} 24095.0p 0 24200.0p 0 24220.0p {vdd} 24325.0p {vdd} 24345.0p 0 24450.0p 0 24470.0p {vdd} 24575.0p {vdd} 24595.0p 0 24700.0p 0 24720.0p {vdd} 24825.0p {vdd} 24845.0p 0 24950.0p 0 24970.0p {vdd} 25075.0p {vdd} 25095.0p 0 25200.0p 0 25220.0p {vdd} 25325.0p {vdd} 25345.0p 0 25450.0p 0 25470.0p {vdd} 25575.0p {vdd} 25595.0p 0 25700.0p 0 25720.0p {vdd} 25825.0p {vdd} 25845.0p 0 25950.0p 0 25970.0p {vdd} 26075.0p {vdd} 26095.0p 0 26200.0p 0 26220.0p {vdd} 26325.0p {vdd} 26345.0p 0 26450.0p 0 26470.0p {vdd} 26575.0p {vdd} 26595.0p 0 26700.0p 0 26720.0p {vdd} 26825.0p {vdd} 26845.0p 0 26950.0p 0 26970.0p {vdd} 27075.0p {vdd} 27095.0p 0 27200.0p 0 27220.0p {vdd} 27325.0p {vdd} 27345.0p 0 27450.0p 0 27470.0p {vdd} 27575.0p {vdd} 27595.0p 0 27700.0p 0 27720.0p {vdd} 27825.0p {vdd} 27845.0p 0 27950.0p 0 27970.0p {vdd} 28075.0p {vdd} 28095.0p 0)
rclock clock_src clock_rx {200*rspread}
cclock clock_rx 0 {2f*cspread}
xclock_buffer clock_rx clock vdd vss buffer
xdriver clock_rx in vdd vss line_driver

* codes change after a rising edge, upd one period wide at a different phase each frame
vf0 f0_src 0 pwl(0.0p 0 260.0p 0 280.0p {vdd} 2260.0p {vdd} 2280.0p 0 4260.0p 0 4280.0p {vdd} 6260.0p {vdd} 6280.0p 0 8260.0p 0 8280.0p {vdd} 10260.0p {vdd} 10280.0p 0 12260.0p 0 12280.0p {vdd} 14260.0p {vdd} 14280.0p 0 16260.0p 0 16280.0p {vdd} 18260.0p {vdd} 18280.0p 0 20260.0p 0 20280.0p {vdd} 22260.0p {vdd} 22280.0p 0 24260.0p 0 24280.0p {vdd} 26260.0p {vdd} 26280.0p 0)
rf0 f0_src f0_rx {200*rspread}
cf0 f0_rx 0 {2f*cspread}
xf0_buffer f0_rx f0 vdd vss buffer
vf1 f1_src 0 pwl(0.0p 0 260.0p 0 280.0p {vdd} 2260.0p {vdd} 2280.0p 0 4260.0p 0 4280.0p {vdd} 6260.0p {vdd} 6280.0p 0 8260.0p 0 8280.0p {vdd} 10260.0p {vdd} 10280.0p 0 12260.0p 0 12280.0p {vdd} 14260.0p {vdd} 14280.0p 0 16260.0p 0 16280.0p {vdd} 18260.0p {vdd} 18280.0p 0 20260.0p 0 20280.0p {vdd} 22260.0p {vdd} 22280.0p 0 24260.0p 0 24280.0p {vdd} 26260.0p {vdd} 26280.0p 0)
rf1 f1_src f1_rx {200*rspread}
cf1 f1_rx 0 {2f*cspread}
xf1_buffer f1_rx f1 vdd vss buffer
vf2 f2_src 0 pwl(0.0p 0 260.0p 0 280.0p {vdd} 2260.0p {vdd} 2280.0p 0 4260.0p 0 4280.0p {vdd} 6260.0p {vdd} 6280.0p 0 8260.0p 0 8280.0p {vdd} 10260.0p {vdd} 10280.0p 0 12260.0p 0 12280.0p {vdd} 14260.0p {vdd} 14280.0p 0 16260.0p 0 16280.0p {vdd} 18260.0p {vdd} 18280.0p 0 20260.0p 0 20280.0p {vdd} 22260.0p {vdd} 22280.0p 0 24260.0p 0 24280.0p {vdd} 26260.0p {vdd} 26280.0p 0)
rf2 f2_src f2_rx {200*rspread}
cf2 f2_rx 0 {2f*cspread}
xf2_buffer f2_rx f2 vdd vss buffer
vf3 f3_src 0 pwl(0.0p 0 260.0p 0 280.0p {vdd} 2260.0p {vdd} 2280.0p 0 4260.0p 0 4280.0p {vdd} 6260.0p {vdd} 6280.0p 0 8260.0p 0 8280.0p {vdd} 10260.0p {vdd} 10280.0p 0 12260.0p 0 12280.0p {vdd} 14260.0p {vdd} 14280.0p 0 16260.0p 0 16280.0p {vdd} 18260.0p {vdd} 18280.0p 0 20260.0p 0 20280.0p {vdd} 22260.0p {vdd} 22280.0p 0 24260.0p 0 24280.0p {vdd} 26260.0p {vdd} 26280.0p 0)
rf3 f3_src f3_rx {200*rspread}
cf3 f3_rx 0 {2f*cspread}
xf3_buffer f3_rx f3 vdd vss buffer
vf4 f4_src 0 pwl(0.0p 0 260.0p 0 280.0p 0 2260.0p 0 2280.0p {vdd} 4260.0p {vdd} 4280.0p 0 6260.0p 0 6280.0p {vdd} 8260.0p {vdd} 8280.0p 0 10260.0p 0 10280.0p {vdd} 12260.0p {vdd} 12280.0p 0 14260.0p 0 14280.0p 0 16260.0p 0 16280.0p {vdd} 18260.0p {vdd} 18280.0p 0 20260.0p 0 20280.0p {vdd} 22260.0p {vdd} 22280.0p 0 24260.0p 0 24280.0p {vdd} 26260.0p {vdd} 26280.0p {vdd})
rf4 f4_src f4_rx {200*rspread}
cf4 f4_rx 0 {2f*cspread}
xf4_buffer f4_rx f4 vdd vss buffer
vupd upd_src 0 pwl(0.0p 0 1300.0p 0 1320.0p {vdd} 1550.0p {vdd} 1570.0p 0 3300.0p 0 3320.0p {vdd} 3550.0p {vdd} 3570.0p 0 5430.0p 0 5450.0p {vdd} 5680.0p {vdd} 5700.0p 0 7440.0p 0 7460.0p {vdd} 7690.0p {vdd} 7710.0p 0 9445.0p 0 9465.0p {vdd} 9695.0p {vdd} 9715.0p 0 11420.0p 0 11440.0p {vdd} 11670.0p {vdd} 11690.0p 0 13210.0p 0 13230.0p {vdd} 13460.0p {vdd} 13480.0p 0 15380.0p 0 15400.0p {vdd} 15630.0p {vdd} 15650.0p 0 17430.0p 0 17450.0p {vdd} 17680.0p {vdd} 17700.0p 0 19440.0p 0 19460.0p {vdd} 19690.0p {vdd} 19710.0p 0 21445.0p 0 21465.0p {vdd} 21695.0p {vdd} 21715.0p 0 23420.0p 0 23440.0p {vdd} 23670.0p {vdd} 23690.0p 0 25210.0p 0 25230.0p {vdd} 25460.0p {vdd} 25480.0p 0 27230.0p 0 27250.0p {vdd} 27480.0p {vdd} 27500.0p 0)
rupd upd_src upd_rx {200*rspread}
cupd upd_rx 0 {2f*cspread}
xupd_buffer upd_rx upd vdd vss buffer

xfine in out f0 f1 f2 f3 f4 upd vdd vss fine
xload out load_out vdd vss next_stage

.option method=trap
* the operating point of this deck does not converge on the BSIM-CMG models, so the run starts from uic
.tran 1p 28200p uic

.meas tran rise0_15 trig v(in) val={vdd/2} rise=1 td=1950p targ v(out) val={vdd/2} rise=1 td=1950p
.meas tran rise1_16 trig v(in) val={vdd/2} rise=1 td=3950p targ v(out) val={vdd/2} rise=1 td=3950p
.meas tran rise2_15 trig v(in) val={vdd/2} rise=1 td=5950p targ v(out) val={vdd/2} rise=1 td=5950p
.meas tran rise3_16 trig v(in) val={vdd/2} rise=1 td=7950p targ v(out) val={vdd/2} rise=1 td=7950p
.meas tran rise4_15 trig v(in) val={vdd/2} rise=1 td=9950p targ v(out) val={vdd/2} rise=1 td=9950p
.meas tran rise5_16 trig v(in) val={vdd/2} rise=1 td=11950p targ v(out) val={vdd/2} rise=1 td=11950p
.meas tran rise6_15 trig v(in) val={vdd/2} rise=1 td=13950p targ v(out) val={vdd/2} rise=1 td=13950p
.meas tran rise7_0 trig v(in) val={vdd/2} rise=1 td=15950p targ v(out) val={vdd/2} rise=1 td=15950p
.meas tran rise8_31 trig v(in) val={vdd/2} rise=1 td=17950p targ v(out) val={vdd/2} rise=1 td=17950p
.meas tran rise9_0 trig v(in) val={vdd/2} rise=1 td=19950p targ v(out) val={vdd/2} rise=1 td=19950p
.meas tran rise10_31 trig v(in) val={vdd/2} rise=1 td=21950p targ v(out) val={vdd/2} rise=1 td=21950p
.meas tran rise11_0 trig v(in) val={vdd/2} rise=1 td=23950p targ v(out) val={vdd/2} rise=1 td=23950p
.meas tran rise12_31 trig v(in) val={vdd/2} rise=1 td=25950p targ v(out) val={vdd/2} rise=1 td=25950p
.meas tran rise13_16 trig v(in) val={vdd/2} rise=1 td=27950p targ v(out) val={vdd/2} rise=1 td=27950p

.control
run
set wr_singlescale
set wr_vecnames
wrdata fine_load.txt v(in) v(out) v(upd) v(xfine.en)
.endc
.end
