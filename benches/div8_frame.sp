div8 frame timing, gate delay and pulse widths
* 2.5 GHz here, and --param period=250p gives 4.0 GHz because the header comes later and wins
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
.param frame={8*period}

vdd vdd 0 {vdd}
vss vss 0 0

* reference through a leaf buffer, Rs and the receiver
vref source 0 pulse(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
xleaf1 source leaf_n vdd vss bench_inv np=4 nn=4
xleaf2 leaf_n leaf vdd vss bench_inv np=8 nn=8
rs leaf rx_in {200*rspread}
cs rx_in 0 {2f*cspread}
xrx1 rx_in rx_n vdd vss bench_inv np=9 nn=8
xrx2 rx_n ref vdd vss bench_inv np=7 nn=6
cref ref 0 {wire}

* detector clock on the same branch
xpd_ck ref pd_ck_n vdd vss bench_inv np=4 nn=4

* search from a controller flop on ckdiv
vrequest request_src 0 pwl(0 0 {2.5*frame} 0 {2.5*frame+20p} {vdd} {5.5*frame} {vdd} {5.5*frame+20p} 0)
xreq1 request_src request_n vdd vss bench_inv np=2 nn=2
xreq2 request_n request vdd vss bench_inv np=2 nn=2
xdiv_n ckdiv ckdiv_n vdd vss bench_inv np=2 nn=2
xctl request ckdiv ckdiv_n search vdd vss div8_dff
csearch search 0 {wire}

xdut ref ref search gated ckdiv strobe upd vdd vss div8

* loads: coarse line input, controller, detector, code latches
xline gated vdd line_n vdd vss bench_nand2 np=16 nn=16
xline2 line_n line_p vdd vss bench_inv np=8 nn=8
cgated gated 0 {wire}
cckdiv ckdiv 0 {1f*cspread}
xstrobe_load strobe strobe_load vdd vss bench_inv np=4 nn=4
cstrobe strobe 0 {1f*cspread}
xupd_load upd upd_load vdd vss bench_inv np=4 nn=4
cupd upd 0 {8f*cspread}

.option method=trap
* start from power-up, because the operating point of the latches fails to converge at ff
.tran 0.5p {7.5*frame} 0 1p uic

.csparam frame={frame}

.control
run
meas tran supply find v(vdd) at=100p
let th = supply/2

* period and edge 0 of the second search frame
meas tran ck_a when v(ref)=$&th rise=10
meas tran ck_b when v(ref)=$&th rise=11
let tck = ck_b - ck_a
meas tran request_on when v(request)=$&th rise=1 td=$&frame
meas tran div_s2 when v(ckdiv)=$&th rise=2 td=$&request_on
let from0 = div_s2 - 0.9*tck
meas tran edge0 when v(ref)=$&th rise=1 td=$&from0

* edge numbers within that frame
let from = edge0 + 0.5*tck
meas tran ckdiv_f when v(ckdiv)=$&th fall=1 td=$&from
meas tran ckdiv_r when v(ckdiv)=$&th rise=1 td=$&from
meas tran upd_r when v(upd)=$&th rise=1 td=$&from
meas tran upd_f when v(upd)=$&th fall=1 td=$&from
meas tran strobe_r when v(strobe)=$&th rise=1 td=$&from
meas tran strobe_f when v(strobe)=$&th fall=1 td=$&from
let before = edge0 - 1.5*tck
meas tran gated_r when v(gated)=$&th rise=1 td=$&before
meas tran gated_f when v(gated)=$&th fall=1 td=$&gated_r
meas tran gated_next when v(gated)=$&th rise=1 td=$&gated_f
let e_ckdiv_fall = (ckdiv_f - edge0)/tck
let e_ckdiv_rise = (ckdiv_r - edge0)/tck
let e_upd_rise = (upd_r - edge0)/tck
let e_upd_fall = (upd_f - edge0)/tck
let e_strobe_rise = (strobe_r - edge0)/tck
let e_strobe_fall = (strobe_f - edge0)/tck
let e_gated_rise = (gated_r - edge0)/tck
let e_gated_fall = (gated_f - edge0)/tck
let e_gated_next = (gated_next - edge0)/tck
let search_width_ps = (gated_f - gated_r)*1e12
let search_width_periods = (gated_f - gated_r)/tck

* gate delay, search pulse at edge 5 and a tracking edge
let from5 = edge0 + 4.5*tck
meas tran ckin5 when v(ref)=$&th rise=1 td=$&from5
let search_delay_ps = (gated_r - ckin5)*1e12
let from_t = edge0 + 4.5*tck - 3*8*tck
meas tran track_ckin_r when v(ref)=$&th rise=1 td=$&from_t
meas tran track_gated_r when v(gated)=$&th rise=1 td=$&track_ckin_r
meas tran track_ckin_f when v(ref)=$&th fall=1 td=$&track_gated_r
meas tran track_gated_f when v(gated)=$&th fall=1 td=$&track_ckin_f
let gate_delay_ps = (track_gated_r - track_ckin_r)*1e12
let gate_fall_delay_ps = (track_gated_f - track_ckin_f)*1e12

* pulse count and narrowest high pulse of every output after the first frame
let t_start = ck_a + 8*tck
let n = length(time)
let t_next = time[1,n-1]
let is_late = t_next gt t_start
foreach sig gated upd strobe ckdiv
  let above = v($sig) gt th
  let rises = (above[1,n-1] - above[0,n-2]) gt 0.5
  let count = floor(mean(rises*is_late)*(n-1) + 0.5)
  let k = 1
  let narrowest = 1e3
  while k < count
    meas tran t_rise when v($sig)=$&th rise=$&k td=$&t_start
    meas tran t_fall when v($sig)=$&th fall=1 td=$&t_rise
    let width = (t_fall - t_rise)/tck
    if width < narrowest
      let narrowest = width
    end
    let k = k + 1
  end
  let {$sig}_pulses = count
  let {$sig}_narrowest = narrowest
end

print tck e_ckdiv_fall e_ckdiv_rise e_upd_rise e_upd_fall e_strobe_rise e_strobe_fall
print e_gated_rise e_gated_fall e_gated_next search_width_ps search_width_periods
print gate_delay_ps gate_fall_delay_ps search_delay_ps
print gated_pulses gated_narrowest upd_pulses upd_narrowest strobe_pulses strobe_narrowest ckdiv_pulses ckdiv_narrowest
.endc
.end
