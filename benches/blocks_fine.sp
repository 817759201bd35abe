block measurements: fine line over its codes, driven by the coarse line's output stage, loaded by drv and tree
.include header.spice
.include cells.spice

.param wire={0.15f*cspread*wirescale}

* the coarse line's last return NAND before its output NAND, each 32+32 fins, the output carrying the dummy
.subckt line_end a y vdd vss
Np1 mid a vdd vdd pmos_rvt nfin=32
Np2 mid vdd vdd vdd pmos_rvt nfin=32
Nn1 mid a x1 vss nmos_rvt nfin=32
Nn2 x1 vdd vss vss nmos_rvt nfin=32
Np3 y mid vdd vdd pmos_rvt nfin=32
Np4 y vdd vdd vdd pmos_rvt nfin=32
Nn3 y mid x2 vss nmos_rvt nfin=32
Nn4 x2 vdd vss vss nmos_rvt nfin=32
Np5 dummy y vdd vdd pmos_rvt nfin=32
Np6 dummy vdd vdd vdd pmos_rvt nfin=32
Nn5 dummy y x3 vss nmos_rvt nfin=32
Nn6 x3 vdd vss vss nmos_rvt nfin=32
Cw1 mid 0 {wire}
Cw2 x1 0 {wire}
Cw3 x2 0 {wire}
Cw4 dummy 0 {wire}
Cw5 x3 0 {wire}
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* launch, codes and upd
.include plan.spice

rsource launch source {200*rspread}
csource source 0 {2f*cspread}
xend source in vdd 0 line_end
xfine in out f0 f1 f2 f3 f4 upd upd 0 vdd 0 fine
xdrv out trunk vdd 0 drv
xtree trunk leaf vdd 0 tree

* the leaf's feedback resistor and capacitor without the receiver, whose lvt input stops the run at ff
* with a 2 ps step; the added delays move by under 0.1 ps without it
Rfb leaf rxin_fb {200*rspread}
Cfb rxin_fb 0 {2f*cspread}

Cw1 in 0 {wire}
Cw2 out 0 {wire}
Cw3 trunk 0 {wire}
Cw4 leaf 0 {wire}
Cw5 upd 0 {wire}

.save v(in) v(out) v(trunk) v(leaf) v(upd)

.option method=trap klu rshunt=1e12
.tran 0.5p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata blocks_fine.txt all
.endc
.end
