* settle: stop-open chain at 200 mV with 5 pF and the detector on RAIL, the ring kept running
.include ../circuits/ticstart.spice
.include open_chain.spice

* TEG and load
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
xchain vin rail ready en 0 open_chain
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

.control
save v(rail) v(xchain.osc) v(xchain.vddr) v(xchain.xpump.n1) v(xchain.xpump.n2) v(xchain.xpump.n3) v(xchain.xpump.n4)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let window = 200e-6
set probe_osc = xchain.osc
set probe_vddr = xchain.vddr
.endc
.include period_probe.spice
.control

* Main run: 300 ring periods, several times the pump's settling time
let stop = 10e-6 + 300 * period
let step = period / 100
tran $&step $&stop 0 $&step

* Each pump stage's p-well sits on its input and its deep n-well on its output
let pw1 = v(xchain.vddr) - v(xchain.xpump.n1)
let pw2 = v(xchain.xpump.n1) - v(xchain.xpump.n2)
let pw3 = v(xchain.xpump.n2) - v(xchain.xpump.n3)
let pw4 = v(xchain.xpump.n3) - v(xchain.xpump.n4)
let pw5 = v(xchain.xpump.n4) - v(rail)
let rail = v(rail)
set wr_singlescale
set wr_vecnames
wrdata settle.txt rail pw1 pw2 pw3 pw4 pw5
.endc
.end
