coarse select chain from upd to the turn select, code 1 to 2 with the line idle
.include header.spice
.include cells.spice

* ramped supply and uic, as in the other coarse benches
vdd vdd 0 pwl(0 0 50p {vdd})
vss vss 0 0
vin in 0 0

* code 1, then 2 after the first load
vc0 cs0 0 pwl(0 {vdd} 1.0n {vdd} 1.02n 0)
rc0 cs0 c0 {200*rspread}
vc1 cs1 0 pwl(0 0 1.0n 0 1.02n {vdd})
rc1 cs1 c1 {200*rspread}
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* a long power-up load, then one of 250 ps
vupd us 0 pwl(0 0 0.1n 0 0.12n {vdd} 0.6n {vdd} 0.62n 0 1.5n 0 1.52n {vdd} 1.75n {vdd} 1.77n 0)
rupd us upd {200*rspread}
cupd upd 0 {4f*cspread}

xline in out c0 c1 c2 c3 c4 c5 upd vdd vss vdd coarse

.option method=trap
.tran 1p 2.2n 0 1p uic

.control
run
* 0.35 V crossings, as in the recorded runs
meas tran tupd when v(upd)=0.35 rise=2
meas tran tsfo when v(xline.x0.sfo)=0.35 rise=1 td=1.4n
meas tran tet when v(xline.x0.et)=0.35 rise=1 td=1.4n
meas tran tsto when v(xline.x0.sto)=0.35 fall=1 td=1.4n
meas tran tupdf when v(upd)=0.35 fall=2
let d_sfo = (tsfo-tupd)*1e12
let d_et = (tet-tupd)*1e12
let d_sto = (tsto-tupd)*1e12
let d_updf = (tupdf-tupd)*1e12
print d_sfo d_et d_sto d_updf
.endc
.end
