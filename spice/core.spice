* itadel analog core: receivers, divider and gate, line, driver, tree replica and detector

.subckt itadel_core ref leaf c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 search load par ckdiv q vdd vss

* reference side
Rref ref rxin_ref {200*rspread}
Cref rxin_ref 0 {2f*cspread}
xrx_ref rxin_ref ck_path ck_det vdd vss rx

* divider, gate and line
xdiv8 ck_path ck_path search load gated ckdiv strobe upd par tok vdd vss div8
xcoarse gated coarse_out c0 c1 c2 c3 c4 c5 tok vdd vss search coarse
xfine coarse_out fine_out f0 f1 f2 f3 f4 upd tok par vdd vss fine
xdrv fine_out trunk vdd vss drv
xtree trunk leaf vdd vss tree

* feedback side, the same cell with the same loads as the reference side
Rfb leaf rxin_fb {200*rspread}
Cfb rxin_fb 0 {2f*cspread}
xrx_fb rxin_fb fb_path fb_det vdd vss rx
xrxload_fb fb_path vdd vss rxload

xpd ck_det fb_det strobe q vdd vss pd
.ends
