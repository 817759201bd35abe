fine line delay over code, one code per four clock cycles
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
vclock clock_src 0 pwl(0.0p 0 200.0p 0 220.0p {vdd} 400.0p {vdd} 420.0p 0 600.0p 0 620.0p {vdd} 800.0p {vdd} 820.0p 0 1000.0p 0 1020.0p {vdd} 1200.0p {vdd} 1220.0p 0 1400.0p 0 1420.0p {vdd} 1600.0p {vdd} 1620.0p 0 1800.0p 0 1820.0p {vdd} 2000.0p {vdd} 2020.0p 0 2200.0p 0 2220.0p {vdd} 2400.0p {vdd} 2420.0p 0 2600.0p 0 2620.0p {vdd} 2800.0p {vdd} 2820.0p 0 3000.0p 0 3020.0p {vdd} 3200.0p {vdd} 3220.0p 0 3400.0p 0 3420.0p {vdd} 3600.0p {vdd} 3620.0p 0 3800.0p 0 3820.0p {vdd} 4000.0p {vdd} 4020.0p 0 4200.0p 0 4220.0p {vdd} 4400.0p {vdd} 4420.0p 0 4600.0p 0 4620.0p {vdd} 4800.0p {vdd} 4820.0p 0 5000.0p 0 5020.0p {vdd} 5200.0p {vdd} 5220.0p 0 5400.0p 0 5420.0p {vdd} 5600.0p {vdd} 5620.0p 0 5800.0p 0 5820.0p {vdd} 6000.0p {vdd} 6020.0p 0 6200.0p 0 6220.0p {vdd} 6400.0p {vdd} 6420.0p 0 6600.0p 0 6620.0p {vdd} 6800.0p {vdd} 6820.0p 0 7000.0p 0 7020.0p {vdd} 7200.0p {vdd} 7220.0p 0 7400.0p 0 7420.0p {vdd} 7600.0p {vdd} 7620.0p 0 7800.0p 0 7820.0p {vdd} 8000.0p {vdd} 8020.0p 0 8200.0p 0 8220.0p {vdd} 8400.0p {vdd} 8420.0p 0 8600.0p 0 8620.0p {vdd} 8800.0p {vdd} 8820.0p 0 9000.0p 0 9020.0p {vdd} 9200.0p {vdd} 9220.0p 0 9400.0p 0 9420.0p {vdd} 9600.0p {vdd} 9620.0p 0 9800.0p 0 9820.0p {vdd} 10000.0p {vdd} 10020.0p 0 10200.0p 0 10220.0p {vdd} 10400.0p {vdd} 10420.0p 0 10600.0p 0 10620.0p {vdd} 10800.0p {vdd} 10820.0p 0 11000.0p 0 11020.0p {vdd} 11200.0p {vdd} 11220.0p 0 11400.0p 0 11420.0p {vdd} 11600.0p {vdd} 11620.0p 0 11800.0p 0 11820.0p {vdd} 12000.0p {vdd} 12020.0p 0 12200.0p 0 12220.0p {vdd} 12400.0p {vdd} 12420.0p 0 12600.0p 0 12620.0p {vdd} 12800.0p {vdd} 12820.0p 0 13000.0p 0 13020.0p {vdd} 13200.0p {vdd} 13220.0p 0 13400.0p 0 13420.0p {vdd} 13600.0p {vdd} 13620.0p 0 13800.0p 0 13820.0p {vdd} 14000.0p {vdd} 14020.0p 0 14200.0p 0 14220.0p {vdd} 14400.0p {vdd} 14420.0p 0 14600.0p 0 14620.0p {vdd} 14800.0p {vdd} 14820.0p 0 15000.0p 0 15020.0p {vdd} 15200.0p {vdd} 15220.0p 0 15400.0p 0 15420.0p {vdd} 15600.0p {vdd} 15620.0p 0 15800.0p 0 15820.0p {vdd} 16000.0p {vdd} 16020.0p 0 16200.0p 0 16220.0p {vdd} 16400.0p {vdd} 16420.0p 0 16600.0p 0 16620.0p {vdd} 16800.0p {vdd} 16820.0p 0 17000.0p 0 17020.0p {vdd} 17200.0p {vdd} 17220.0p 0 17400.0p 0 17420.0p {vdd} 17600.0p {vdd} 17620.0p 0)
rclock clock_src clock_rx {200*rspread}
cclock clock_rx 0 {2f*cspread}
xclock_buffer clock_rx clock vdd vss buffer
xdriver clock_rx in vdd vss line_driver

* codes change after a rising edge, upd one period wide two cycles later
vf0 f0_src 0 pwl(0.0p 0 260.0p 0 280.0p 0 1860.0p 0 1880.0p {vdd} 3460.0p {vdd} 3480.0p 0 5060.0p 0 5080.0p {vdd} 6660.0p {vdd} 6680.0p 0 8260.0p 0 8280.0p {vdd} 9860.0p {vdd} 9880.0p 0 11460.0p 0 11480.0p {vdd} 13060.0p {vdd} 13080.0p 0 14660.0p 0 14680.0p 0 16260.0p 0 16280.0p {vdd})
rf0 f0_src f0_rx {200*rspread}
cf0 f0_rx 0 {2f*cspread}
xf0_buffer f0_rx f0 vdd vss buffer
vf1 f1_src 0 pwl(0.0p 0 260.0p 0 280.0p 0 1860.0p 0 1880.0p 0 3460.0p 0 3480.0p {vdd} 5060.0p {vdd} 5080.0p {vdd} 6660.0p {vdd} 6680.0p 0 8260.0p 0 8280.0p {vdd} 9860.0p {vdd} 9880.0p 0 11460.0p 0 11480.0p {vdd} 13060.0p {vdd} 13080.0p 0 14660.0p 0 14680.0p {vdd} 16260.0p {vdd} 16280.0p {vdd})
rf1 f1_src f1_rx {200*rspread}
cf1 f1_rx 0 {2f*cspread}
xf1_buffer f1_rx f1 vdd vss buffer
vf2 f2_src 0 pwl(0.0p 0 260.0p 0 280.0p 0 1860.0p 0 1880.0p 0 3460.0p 0 3480.0p 0 5060.0p 0 5080.0p {vdd} 6660.0p {vdd} 6680.0p 0 8260.0p 0 8280.0p {vdd} 9860.0p {vdd} 9880.0p 0 11460.0p 0 11480.0p {vdd} 13060.0p {vdd} 13080.0p 0 14660.0p 0 14680.0p {vdd} 16260.0p {vdd} 16280.0p {vdd})
rf2 f2_src f2_rx {200*rspread}
cf2 f2_rx 0 {2f*cspread}
xf2_buffer f2_rx f2 vdd vss buffer
vf3 f3_src 0 pwl(0.0p 0 260.0p 0 280.0p 0 1860.0p 0 1880.0p 0 3460.0p 0 3480.0p 0 5060.0p 0 5080.0p 0 6660.0p 0 6680.0p {vdd} 8260.0p {vdd} 8280.0p {vdd} 9860.0p {vdd} 9880.0p 0 11460.0p 0 11480.0p 0 13060.0p 0 13080.0p {vdd} 14660.0p {vdd} 14680.0p {vdd} 16260.0p {vdd} 16280.0p {vdd})
rf3 f3_src f3_rx {200*rspread}
cf3 f3_rx 0 {2f*cspread}
xf3_buffer f3_rx f3 vdd vss buffer
vf4 f4_src 0 pwl(0.0p 0 260.0p 0 280.0p 0 1860.0p 0 1880.0p 0 3460.0p 0 3480.0p 0 5060.0p 0 5080.0p 0 6660.0p 0 6680.0p 0 8260.0p 0 8280.0p 0 9860.0p 0 9880.0p {vdd} 11460.0p {vdd} 11480.0p {vdd} 13060.0p {vdd} 13080.0p {vdd} 14660.0p {vdd} 14680.0p {vdd} 16260.0p {vdd} 16280.0p {vdd})
rf4 f4_src f4_rx {200*rspread}
cf4 f4_rx 0 {2f*cspread}
xf4_buffer f4_rx f4 vdd vss buffer
vupd upd_src 0 pwl(0.0p 0 1060.0p 0 1080.0p {vdd} 1460.0p {vdd} 1480.0p 0 2660.0p 0 2680.0p {vdd} 3060.0p {vdd} 3080.0p 0 4260.0p 0 4280.0p {vdd} 4660.0p {vdd} 4680.0p 0 5860.0p 0 5880.0p {vdd} 6260.0p {vdd} 6280.0p 0 7460.0p 0 7480.0p {vdd} 7860.0p {vdd} 7880.0p 0 9060.0p 0 9080.0p {vdd} 9460.0p {vdd} 9480.0p 0 10660.0p 0 10680.0p {vdd} 11060.0p {vdd} 11080.0p 0 12260.0p 0 12280.0p {vdd} 12660.0p {vdd} 12680.0p 0 13860.0p 0 13880.0p {vdd} 14260.0p {vdd} 14280.0p 0 15460.0p 0 15480.0p {vdd} 15860.0p {vdd} 15880.0p 0 17060.0p 0 17080.0p {vdd} 17460.0p {vdd} 17480.0p 0)
rupd upd_src upd_rx {200*rspread}
cupd upd_rx 0 {2f*cspread}
xupd_buffer upd_rx upd vdd vss buffer

xfine in out f0 f1 f2 f3 f4 upd vdd vss fine
xload out load_out vdd vss next_stage

.option method=trap
* the operating point of this deck does not converge on the BSIM-CMG models, so the run starts from uic
.tran 1p 17800p uic

.meas tran rise0 trig v(in) val={vdd/2} rise=1 td=1350p targ v(out) val={vdd/2} rise=1 td=1350p
.meas tran fall0 trig v(in) val={vdd/2} fall=1 td=1350p targ v(out) val={vdd/2} fall=1 td=1350p
.meas tran rise1 trig v(in) val={vdd/2} rise=1 td=2950p targ v(out) val={vdd/2} rise=1 td=2950p
.meas tran fall1 trig v(in) val={vdd/2} fall=1 td=2950p targ v(out) val={vdd/2} fall=1 td=2950p
.meas tran rise2 trig v(in) val={vdd/2} rise=1 td=4550p targ v(out) val={vdd/2} rise=1 td=4550p
.meas tran fall2 trig v(in) val={vdd/2} fall=1 td=4550p targ v(out) val={vdd/2} fall=1 td=4550p
.meas tran rise7 trig v(in) val={vdd/2} rise=1 td=6150p targ v(out) val={vdd/2} rise=1 td=6150p
.meas tran fall7 trig v(in) val={vdd/2} fall=1 td=6150p targ v(out) val={vdd/2} fall=1 td=6150p
.meas tran rise8 trig v(in) val={vdd/2} rise=1 td=7750p targ v(out) val={vdd/2} rise=1 td=7750p
.meas tran fall8 trig v(in) val={vdd/2} fall=1 td=7750p targ v(out) val={vdd/2} fall=1 td=7750p
.meas tran rise15 trig v(in) val={vdd/2} rise=1 td=9350p targ v(out) val={vdd/2} rise=1 td=9350p
.meas tran fall15 trig v(in) val={vdd/2} fall=1 td=9350p targ v(out) val={vdd/2} fall=1 td=9350p
.meas tran rise16 trig v(in) val={vdd/2} rise=1 td=10950p targ v(out) val={vdd/2} rise=1 td=10950p
.meas tran fall16 trig v(in) val={vdd/2} fall=1 td=10950p targ v(out) val={vdd/2} fall=1 td=10950p
.meas tran rise23 trig v(in) val={vdd/2} rise=1 td=12550p targ v(out) val={vdd/2} rise=1 td=12550p
.meas tran fall23 trig v(in) val={vdd/2} fall=1 td=12550p targ v(out) val={vdd/2} fall=1 td=12550p
.meas tran rise24 trig v(in) val={vdd/2} rise=1 td=14150p targ v(out) val={vdd/2} rise=1 td=14150p
.meas tran fall24 trig v(in) val={vdd/2} fall=1 td=14150p targ v(out) val={vdd/2} fall=1 td=14150p
.meas tran rise30 trig v(in) val={vdd/2} rise=1 td=15750p targ v(out) val={vdd/2} rise=1 td=15750p
.meas tran fall30 trig v(in) val={vdd/2} fall=1 td=15750p targ v(out) val={vdd/2} fall=1 td=15750p
.meas tran rise31 trig v(in) val={vdd/2} rise=1 td=17350p targ v(out) val={vdd/2} rise=1 td=17350p
.meas tran fall31 trig v(in) val={vdd/2} fall=1 td=17350p targ v(out) val={vdd/2} fall=1 td=17350p
.end
