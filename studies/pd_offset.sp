pd sampling offset, d skewed by a ramp of one step a cycle
.include header.spice
.include cells.spice

* skew of cycle k is base + k*step (d later than ck for a positive skew), set with --param
.param period=250p delay=100p cycles=12
.csparam period={period} delay={delay} cycles={cycles} half={vdd/2} supply={vdd} base={base} step={step}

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

* the chain inverts three times, so the sources fall where the ports rise
Vck srcck 0 pulse({vdd} 0 {delay} 20p 20p {period/2-20p} {period})
Vd srcd 0 pulse({vdd} 0 {delay+base} 20p 20p {period/2-20p} {period+step})
Xck srcck rxck vdd vss edge
Xd srcd rxd vdd vss edge
Vck_sense rxck ck 0
Vd_sense rxd d 0

* strobe held high so that q shows every sample
Vstb srcstb 0 {vdd}
Xstb1 srcstb stb1 vdd vss rxinv nfin=2
Xstb2 stb1 strobe vdd vss rxinv nfin=2

Xpd ck d strobe q vdd vss pd
Cq q 0 {1f*cspread}

.option method=trap
.tran 0.1p {delay+(cycles+1.5)*period} 0 0.5p

.control
run
let decided = v(xpd.set) + v(xpd.reset)
meas tran resolve trig v(ck) val=$&half rise=7 targ decided val=$&half rise=7
let resolve_ps = resolve * 1e12
echo "resolve_ps = $&resolve_ps"
let start = delay + 2 * period - 10p
let stop = start + 130p
meas tran charge_ck integ i(vck_sense) from=$&start to=$&stop
let start = start + base + 2 * step
let stop = start + 130p
meas tran charge_d integ i(vd_sense) from=$&start to=$&stop
let load_ck_ff = charge_ck / supply * 1e15
let load_d_ff = charge_d / supply * 1e15
echo "load_ck_ff = $&load_ck_ff"
echo "load_d_ff = $&load_d_ff"
linearize v(q)
let k = 0
while k < cycles
  let index = floor((delay + (k + 1.2) * period) / 0.1p)
  let level = v(q)[index]
  echo "decision $&k $&level"
  let k = k + 1
end
.endc
.end
