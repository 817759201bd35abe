div8 start from two power-up states
.param period=400p
.include header.spice
.include cells.spice

.subckt bench_inv a y vdd vss np=4 nn=4
Np y a vdd vdd pmos_rvt nfin={np}
Nn y a vss vss nmos_rvt nfin={nn}
.ends

.subckt bench_nand2 a b y vdd vss np=16 nn=16
Npa y a vdd vdd pmos_rvt nfin={np}
Npb y b vdd vdd pmos_rvt nfin={np}
Nna y a mid vss nmos_rvt nfin={nn}
Nnb mid b vss vss nmos_rvt nfin={nn}
.ends

.subckt bench_div8 source search load ref gated ckdiv strobe upd vdd vss
xleaf1 source leaf_n vdd vss bench_inv np=4 nn=4
xleaf2 leaf_n leaf vdd vss bench_inv np=8 nn=8
rs leaf rx_in {200*rspread}
cs rx_in 0 {2f*cspread}
xrx1 rx_in rx_n vdd vss bench_inv np=9 nn=8
xrx2 rx_n ref vdd vss bench_inv np=7 nn=6
cref ref 0 {wire}
xpd_ck ref pd_ck_n vdd vss bench_inv np=4 nn=4
xdut ref ref search load gated ckdiv strobe upd 0 tok_div vdd vss div8
xline gated vdd line_n vdd vss bench_nand2 np=16 nn=16
xline2 line_n line_p vdd vss bench_inv np=8 nn=8
cgated gated 0 {wire}
xdiv_load ckdiv ckdiv_load vdd vss bench_inv np=2 nn=2
cckdiv ckdiv 0 {1f*cspread}
xstrobe_load strobe strobe_load vdd vss bench_inv np=4 nn=4
cstrobe strobe 0 {1f*cspread}
xupd_load upd upd_load vdd vss bench_inv np=4 nn=4
cupd upd 0 {8f*cspread}
.ends

.param wire={0.15f*cspread*wirescale}

vdd vdd 0 {vdd}
vss vss 0 0
vref source 0 pulse(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
xsearch1 vdd search_n vdd vss bench_inv np=2 nn=2
xsearch2 search_n search vdd vss bench_inv np=2 nn=2
xload1 vdd load_n vdd vss bench_inv np=2 nn=2
xload2 load_n load vdd vss bench_inv np=2 nn=2

xa source search load ref_a gated_a ckdiv_a strobe_a upd_a vdd vss bench_div8
xb source search load ref_b gated_b ckdiv_b strobe_b upd_b vdd vss bench_div8

* count 0, outputs high, hold set, enable clear, every stage mid-toggle
.ic v(xa.xdut.qn0)=0 v(xa.xdut.qn1)=0 v(xa.xdut.qn2)=0
.ic v(xa.xdut.xcount0.x)={vdd} v(xa.xdut.xcount1.x)={vdd} v(xa.xdut.xcount2.x)={vdd}
.ic v(xa.xdut.xcount0.y)=0 v(xa.xdut.xcount1.y)=0 v(xa.xdut.xcount2.y)=0
.ic v(xa.xdut.ckdiv_q)={vdd} v(xa.xdut.upd_q)={vdd} v(xa.xdut.strobe_q)={vdd}
.ic v(xa.xdut.hold_qn)=0 v(xa.xdut.en_q)=0 v(xa.xdut.search_q)=0

* count 5, outputs low, hold clear, enable set
.ic v(xb.xdut.qn0)={vdd} v(xb.xdut.qn1)=0 v(xb.xdut.qn2)={vdd}
.ic v(xb.xdut.xcount0.x)=0 v(xb.xdut.xcount1.x)={vdd} v(xb.xdut.xcount2.x)=0
.ic v(xb.xdut.xcount0.y)={vdd} v(xb.xdut.xcount1.y)={vdd} v(xb.xdut.xcount2.y)={vdd}
.ic v(xb.xdut.ckdiv_q)=0 v(xb.xdut.upd_q)=0 v(xb.xdut.strobe_q)=0
.ic v(xb.xdut.hold_qn)={vdd} v(xb.xdut.en_q)={vdd} v(xb.xdut.search_q)={vdd}

.option method=trap
* supplies switch on at time zero, with only the nodes above preset
.tran 0.5p {26*period} 0 1p uic

.csparam period={period}

.control
run
let quarter = period/4
meas tran supply find v(vdd) at=100p
let th = supply/2
let n = length(time)
let t_next = time[1,n-1]

* the outputs rise once as the supply comes up, so frames count from the first reference edge
foreach dut a b
  meas tran ref_first when v(ref_$dut)=$&th rise=1 td=$&quarter
  meas tran div_first when v(ckdiv_$dut)=$&th rise=1 td=$&ref_first
  meas tran div_second when v(ckdiv_$dut)=$&th rise=2 td=$&ref_first
  let before_first = (t_next gt quarter)*(t_next lt div_first)
  let in_frame = (t_next gt div_first)*(t_next lt div_second)
  meas tran upd_rise when v(upd_$dut)=$&th rise=1 td=$&div_first
  meas tran strobe_rise when v(strobe_$dut)=$&th rise=1 td=$&div_first
  meas tran gated_rise when v(gated_$dut)=$&th rise=1 td=$&div_first

* edge counts from the reference at the cell input
  let above = v(ref_$dut) gt th
  let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
  let {$dut}_first_frame_edge = floor(mean(rises*before_first)*(n-1) + 0.5)
  let {$dut}_edges_per_frame = floor(mean(rises*in_frame)*(n-1) + 0.5)
  let after_div = t_next gt div_first
  let {$dut}_upd_edge = floor(mean(rises*after_div*(t_next lt upd_rise))*(n-1) + 0.5)
  let {$dut}_gated_edge = floor(mean(rises*after_div*(t_next lt gated_rise))*(n-1) + 0.5)
  let {$dut}_strobe_edge = floor(mean(rises*after_div*(t_next lt strobe_rise))*(n-1) + 0.5)

* pulses in the first frame and in the time before it
  foreach sig upd strobe gated
    let above = v({$sig}_$dut) gt th
    let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
    let {$dut}_{$sig}_pulses = floor(mean(rises*in_frame)*(n-1) + 0.5)
    let {$dut}_{$sig}_early = floor(mean(rises*before_first)*(n-1) + 0.5)
  end
end

print a_first_frame_edge a_edges_per_frame a_upd_edge a_gated_edge a_strobe_edge
print a_upd_pulses a_strobe_pulses a_gated_pulses a_upd_early a_strobe_early a_gated_early
print b_first_frame_edge b_edges_per_frame b_upd_edge b_gated_edge b_strobe_edge
print b_upd_pulses b_strobe_pulses b_gated_pulses b_upd_early b_strobe_early b_gated_early
.endc
.end
