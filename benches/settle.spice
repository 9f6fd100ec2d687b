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
save v(rail) v(xchain.osc) v(xchain.vddr)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let goal = 0
let fired = 0
let window = 200e-6
set probe_osc = xchain.osc
set probe_vddr = xchain.vddr
.endc
.include period_probe.spice
.control

* Main run: 300 ring periods, several times the pump's settling time
let stop = 10e-6 + 300 * period
* 50 points a period move the settled rail by 0.5 mV against 100 (ff_hot) at a third less CPU
let step = period / 50
tran $&step $&stop 0 $&step
let goal = stop
.endc
.include run_check.spice
.control
let rail = v(rail)
set wr_singlescale
set wr_vecnames
wrdata settle.txt rail
.endc
.end
