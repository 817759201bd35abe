pd frame capture, strobe from edge 6 to edge 7 of every eight
.include header.spice
.include cells.spice

.param period=250p delay=100p cycles=40 walk={period/2} lag=20p
.csparam period={period} delay={delay} cycles={cycles} half={vdd/2}

.subckt leafinv a z vdd vss
Np z a vdd vdd pmos_rvt nfin=6
Nn z a vss vss nmos_rvt nfin=6
Cload z vss {8f*cspread}
.ends
.subckt rxinv a z vdd vss nfin=8
Np z a vdd vdd pmos_rvt nfin={nfin}
Nn z a vss vss nmos_rvt nfin={nfin}
.ends
.subckt edge src port vdd vss
Xleaf src leaf vdd vss leafinv
Rs leaf pad {200*rspread}
Cpad pad vss {2f*cspread}
Xrx1 pad rx1 vdd vss rxinv nfin=8
Xrx2 rx1 port vdd vss rxinv nfin=4
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* d runs slow by walk a cycle, so that edge 6 reads unlike its neighbours and unlike the last frame
Vck srcck 0 pulse({vdd} 0 {delay} 20p 20p {period/2-20p} {period})
Vd srcd 0 pulse({vdd} 0 {delay+6*period/16} 20p 20p {period/2-20p} {period+walk})
Xck srcck ck vdd vss edge
Xd srcd d vdd vss edge

* strobe stands in for div8, lag after the source edge 6 of each frame
Vstb srcstb 0 pulse(0 {vdd} {delay+6*period+lag} 20p 20p {period-20p} {8*period})
Xstb1 srcstb stb1 vdd vss rxinv nfin=2
Xstb2 stb1 strobe vdd vss rxinv nfin=2

Xpd ck d strobe q vdd vss pd
Cq q 0 {1f*cspread}

.option method=trap
.tran 0.1p {delay+(cycles+0.5)*period} 0 1p

.control
run
linearize v(q) v(xpd.sample)
let errors = 0
let changes = 0
let kept = 0
let k = 6
while k < cycles
  let at = floor((delay + (k + 0.8) * period) / 0.1p)
  let level = v(xpd.sample)[at] gt half
  let frame = floor((k - 6) / 8)
  if k eq frame * 8 + 6
    let kept = level
  end
  let held = v(q)[at + 0.2 * period / 0.1p] gt half
  if held ne kept
    let errors = errors + 1
  end
  if k gt 6
    let before = v(q)[at - 0.8 * period / 0.1p] gt half
    if held ne before
      let changes = changes + 1
    end
  end
  echo "cycle $&k sample $&level q $&held"
  let k = k + 1
end
echo "capture_errors = $&errors"
echo "q_changes = $&changes"
.endc
.end
