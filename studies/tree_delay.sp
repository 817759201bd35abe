tree replica delay and leaf edges at 4 GHz
.include header.spice
.include cells.spice

.option method=trap
.param period=250p
.param wire={0.15f*cspread*wirescale}

vdd vdd 0 {vdd}
vdd_tree vdd_tree 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 50p 20p 20p {period/2-20p} {period})

* driver stand-in
Nd1p drive clk vdd vdd pmos_rvt nfin=4
Nd1n drive clk vss vss nmos_rvt nfin=4
Nd2p trunk drive vdd vdd pmos_rvt nfin=8
Nd2n trunk drive vss vss nmos_rvt nfin=8
Cw1 drive vss {wire}
Cw2 trunk vss {wire}

xtree trunk leaf vdd_tree vss tree
Cw3 leaf vss {wire}

* feedback branch into rx_fb
Rfb leaf rx_fb {200*rspread}
Cfb rx_fb vss {2f*cspread}
Nrxp rx_out rx_fb vdd vdd pmos_rvt nfin=8
Nrxn rx_out rx_fb vss vss nmos_rvt nfin=8
Crx rx_out vss 2f

* reference driver copy
* 3 fF on the copy input gives it about the edge of the branch net inside the tree.
Nr1p ref_drive clk vdd vdd pmos_rvt nfin=4
Nr1n ref_drive clk vss vss nmos_rvt nfin=4
Nr2p ref_in ref_drive vdd vdd pmos_rvt nfin=8
Nr2n ref_in ref_drive vss vss nmos_rvt nfin=8
Cref_in ref_in vss {3f*cspread}
xref ref_in ref vdd vss leafbuf
Cref ref vss {8f*cspread}
Rref ref rx_ref {200*rspread}
Cref_rx rx_ref vss {2f*cspread}
Nrefp ref_out rx_ref vdd vdd pmos_rvt nfin=8
Nrefn ref_out rx_ref vss vss nmos_rvt nfin=8
Cref_out ref_out vss 2f
Cw4 ref_drive vss {wire}
Cw5 ref_in vss {wire}
Cw6 ref vss {wire}
Cw7 rx_fb vss {wire}
Cw8 rx_ref vss {wire}

.tran 0.1p 1.3n 0 0.5p

* tree delay, third edge
.meas tran tree_rise trig v(trunk) val={vdd/2} rise=3 targ v(leaf) val={vdd/2} rise=3
.meas tran tree_fall trig v(trunk) val={vdd/2} fall=3 targ v(leaf) val={vdd/2} fall=3
.meas tran trunk_stage_rise trig v(trunk) val={vdd/2} rise=3 targ v(xtree.branch) val={vdd/2} fall=3
.meas tran trunk_stage_fall trig v(trunk) val={vdd/2} fall=3 targ v(xtree.branch) val={vdd/2} rise=3
.meas tran leaf_stage_rise trig v(xtree.branch) val={vdd/2} fall=3 targ v(leaf) val={vdd/2} rise=3
.meas tran leaf_stage_fall trig v(xtree.branch) val={vdd/2} rise=3 targ v(leaf) val={vdd/2} fall=3
.meas tran tree_skew param='tree_rise-tree_fall'

* driver stand-in and tree together, from the 20 ps source edge
.meas tran path_rise trig v(clk) val={vdd/2} rise=3 targ v(leaf) val={vdd/2} rise=3
.meas tran path_fall trig v(clk) val={vdd/2} fall=3 targ v(leaf) val={vdd/2} fall=3

* edges, 20 to 80 percent
.meas tran in_edge_rise trig v(trunk) val={0.2*vdd} rise=3 targ v(trunk) val={0.8*vdd} rise=3
.meas tran in_edge_fall trig v(trunk) val={0.8*vdd} fall=3 targ v(trunk) val={0.2*vdd} fall=3
.meas tran branch_edge_rise trig v(xtree.branch) val={0.2*vdd} rise=3 targ v(xtree.branch) val={0.8*vdd} rise=3
.meas tran branch_edge_fall trig v(xtree.branch) val={0.8*vdd} fall=3 targ v(xtree.branch) val={0.2*vdd} fall=3
.meas tran leaf_edge_rise trig v(leaf) val={0.2*vdd} rise=3 targ v(leaf) val={0.8*vdd} rise=3
.meas tran leaf_edge_fall trig v(leaf) val={0.8*vdd} fall=3 targ v(leaf) val={0.2*vdd} fall=3
.meas tran rx_fb_edge_rise trig v(rx_fb) val={0.2*vdd} rise=3 targ v(rx_fb) val={0.8*vdd} rise=3
.meas tran rx_fb_edge_fall trig v(rx_fb) val={0.8*vdd} fall=3 targ v(rx_fb) val={0.2*vdd} fall=3

* reference copy of leafbuf
.meas tran ref_rise trig v(ref_in) val={vdd/2} fall=3 targ v(ref) val={vdd/2} rise=3
.meas tran ref_fall trig v(ref_in) val={vdd/2} rise=3 targ v(ref) val={vdd/2} fall=3
.meas tran ref_in_edge_fall trig v(ref_in) val={0.8*vdd} fall=3 targ v(ref_in) val={0.2*vdd} fall=3
.meas tran ref_edge_rise trig v(ref) val={0.2*vdd} rise=3 targ v(ref) val={0.8*vdd} rise=3
.meas tran ref_edge_fall trig v(ref) val={0.8*vdd} fall=3 targ v(ref) val={0.2*vdd} fall=3
.meas tran rx_ref_edge_rise trig v(rx_ref) val={0.2*vdd} rise=3 targ v(rx_ref) val={0.8*vdd} rise=3
.meas tran rx_ref_edge_fall trig v(rx_ref) val={0.8*vdd} fall=3 targ v(rx_ref) val={0.2*vdd} fall=3

* tree supply, two whole periods
.meas tran tree_current avg i(vdd_tree) from={50p+period} to={50p+3*period}
.meas tran tree_power_uw param='-tree_current*vdd*1e6'

.end
