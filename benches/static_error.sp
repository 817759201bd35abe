static error bench: receiver pair and detector, seeded or nominal, on a feedback vernier
* defaults sit above the header, so that the bench's own values, written after it, win
.param period=250p step=0.25p cycles=24 lead=0 delay=150p tmax=1p
.include header.spice
.include cells.spice
.include copies.spice

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})

* reference source shared by every copy
vref source_ref 0 pulse({vdd} 0 {delay} 20p 20p {period/2-20p} {period})
cw_ref source_ref 0 {0.15f*cspread*wirescale}

.option method=trap klu rshunt=1e12
.tran 0.5p {delay+(cycles+1.5)*period} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata static_error.txt all
.endc
.end
