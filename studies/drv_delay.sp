drv delay, rise and fall, at 4 GHz into the tree trunk
.include header.spice
.include cells.spice
.option method=trap
.param half={vdd/2}
.param low={0.2*vdd}
.param high={0.8*vdd}

.subckt inverter a y vdd vss nfin=4
Nn y a vss vss nmos_rvt nfin={nfin}
Np y a vdd vdd pmos_rvt nfin={nfin}
.ends

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}

* reference edge through the source impedance
Vref ref 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Rs ref rx {200*rspread}
Cs rx 0 {2f*cspread}
xshape rx line vdd vss inverter nfin=4
Cline line 0 {0.15f*cspread*wirescale}

* last stage of the fine line
xfine line in vdd vss inverter nfin=4
Cin in 0 {0.15f*cspread*wirescale}

xdrv in out vdrv vss drv

* tree input: trunk capacitance and the 8+8 trunk buffer
Cout out 0 {0.15f*cspread*wirescale}
Ctrunk out 0 {4f*cspread}
xtrunk out branch vdd vss inverter nfin=8
Cbranch branch 0 {8f*cspread}

.tran 0.1p 1.3n 0 0.5p

.meas tran tpr trig v(in) val=half rise=4 targ v(out) val=half rise=4
.meas tran tpf trig v(in) val=half fall=4 targ v(out) val=half fall=4
.meas tran skew param='tpr-tpf'
.meas tran width trig v(out) val=half rise=4 targ v(out) val=half fall=4
.meas tran period trig v(out) val=half rise=4 targ v(out) val=half rise=5
.meas tran duty param='100*width/period'
.meas tran trise trig v(out) val=low rise=4 targ v(out) val=high rise=4
.meas tran tfall trig v(out) val=high fall=4 targ v(out) val=low fall=4
.meas tran trin trig v(in) val=low rise=4 targ v(in) val=high rise=4
.meas tran idrv avg i(Vdrv) from=850p to=1100p
.meas tran pdrv param='-idrv*vdd'

.end
