div8 clock stop of 5 us, low then high, in search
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

.param wire={0.15f*cspread*wirescale}
.param stop=5u
.param cycles_a=24
.param cycles_b=24
.param cycles_d=20
.param edge=15p
.param t_b={(cycles_a+0.5)*period+stop}
.param t_c={t_b+cycles_b*period}
.param t_d={t_c+stop+period}
.param t_end={t_d+cycles_d*period}

vdd vdd 0 {vdd}
vss vss 0 0

* reference: a train, a low stop, a train, a high stop, a train
va train_a 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period} {cycles_a})
vb train_b train_a pulse(0 {vdd} {t_b} {edge} {edge} {period/2-edge} {period} {cycles_b})
vc train_c train_b pulse(0 {vdd} {t_c} {edge} {edge} {stop+period/2-edge} {2*stop} 1)
vd source train_c pulse(0 {vdd} {t_d} {edge} {edge} {period/2-edge} {period} {cycles_d})

* step pacing, 1 ps while the clock runs and free during the stops
vpace_a pace_a 0 pulse(0 1 0 1p 1p 1p 4p {(cycles_a+1)*period/4p})
vpace_b pace_b pace_a pulse(0 1 {t_b-period} 1p 1p 1p 4p {(cycles_b+2)*period/4p})
vpace_d pace_d pace_b pulse(0 1 {t_d-period} 1p 1p 1p 4p {(cycles_d+1)*period/4p})
rpace pace_d 0 1k

xleaf1 source leaf_n vdd vss bench_inv np=4 nn=4
xleaf2 leaf_n leaf vdd vss bench_inv np=8 nn=8
rs leaf rx_in {200*rspread}
cs rx_in 0 {2f*cspread}
xrx1 rx_in rx_n vdd vss bench_inv np=9 nn=8
xrx2 rx_n ref vdd vss bench_inv np=7 nn=6
cref ref 0 {wire}
xpd_ck ref pd_ck_n vdd vss bench_inv np=4 nn=4

* search and load held high, as the controller holds them when ckdiv stops
xsearch1 vdd search_n vdd vss bench_inv np=2 nn=2
xsearch2 search_n search vdd vss bench_inv np=2 nn=2

xload1 vdd load_n vdd vss bench_inv np=2 nn=2
xload2 load_n load vdd vss bench_inv np=2 nn=2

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

.option method=trap
.tran 1p {t_end} 0 1n

.csparam cycles_a={cycles_a}
.csparam cycles_b={cycles_b}

.control
run
meas tran supply find v(vdd) at=100p
let th = supply/2
meas tran ck_a when v(ref)=$&th rise=3
meas tran ck_b when v(ref)=$&th rise=4
let tck = ck_b - ck_a
let n = length(time)
let t_next = time[1,n-1]

* last edge before each stop and first edge after it
meas tran low_start when v(ref)=$&th fall=$&cycles_a
meas tran low_end when v(ref)=$&th rise=1 td=$&low_start
let high_rise = cycles_a + cycles_b + 1
meas tran high_start when v(ref)=$&th rise=$&high_rise
meas tran high_end when v(ref)=$&th fall=1 td=$&high_start

foreach stop low high
  let quiet_from = {$stop}_start + 3*tck
  let quiet_to = {$stop}_end
  let in_stop = (t_next gt quiet_from)*(t_next lt quiet_to)

* crossings and drift while stopped
  foreach sig ckdiv upd strobe gated
    let wave = v($sig)
    let above = wave gt th
    let change = abs(above[1,n-1] - above[0,n-2])
    let {$stop}_{$sig}_edges = floor(mean(change*in_stop)*(n-1) + 0.5)
    meas tran level find v($sig) at=$&quiet_from
    let {$stop}_{$sig}_drift_mv = vecmax(abs(wave[1,n-1] - level)*in_stop)*1e3
  end

* the frame that spans the stop
  let above = v(ckdiv) gt th
  let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
  let k = floor(mean(rises*(t_next lt quiet_to))*(n-1) + 0.5)
  meas tran div_before when v(ckdiv)=$&th rise=$&k
  let k = k + 1
  meas tran div_after when v(ckdiv)=$&th rise=$&k
  meas tran upd_rise when v(upd)=$&th rise=1 td=$&div_before
  meas tran strobe_rise when v(strobe)=$&th rise=1 td=$&div_before
  meas tran gated_rise when v(gated)=$&th rise=1 td=$&div_before
  let above = v(ref) gt th
  let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
  let after_div = t_next gt div_before
  let {$stop}_edges_per_frame = floor(mean(rises*after_div*(t_next lt div_after))*(n-1) + 0.5)
  let {$stop}_upd_edge = floor(mean(rises*after_div*(t_next lt upd_rise))*(n-1) + 0.5)
  let {$stop}_strobe_edge = floor(mean(rises*after_div*(t_next lt strobe_rise))*(n-1) + 0.5)
  let {$stop}_gated_edge = floor(mean(rises*after_div*(t_next lt gated_rise))*(n-1) + 0.5)
  let {$stop}_stop_edge = floor(mean(rises*after_div*(t_next lt quiet_from))*(n-1) + 0.5)
  let above = v(gated) gt th
  let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
  let {$stop}_gated_pulses = floor(mean(rises*after_div*(t_next lt div_after))*(n-1) + 0.5)
end

let low_stop_us = (low_end - low_start)*1e6
let high_stop_us = (high_end - high_start)*1e6
print tck low_stop_us high_stop_us
print low_ckdiv_edges low_upd_edges low_strobe_edges low_gated_edges
print low_ckdiv_drift_mv low_upd_drift_mv low_strobe_drift_mv low_gated_drift_mv
print low_stop_edge low_edges_per_frame low_upd_edge low_gated_edge low_strobe_edge low_gated_pulses
print high_ckdiv_edges high_upd_edges high_strobe_edges high_gated_edges
print high_ckdiv_drift_mv high_upd_drift_mv high_strobe_drift_mv high_gated_drift_mv
print high_stop_edge high_edges_per_frame high_upd_edge high_gated_edge high_strobe_edge high_gated_pulses
.endc
.end
