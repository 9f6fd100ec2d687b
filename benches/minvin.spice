* minvin: whole chain while VIN steps down from 80 mV, 20 periods of the 80 mV ring a level
.include ../circuits/ticstart.spice

* The probe holds 80 mV, then each level is held for 20 of the periods it finds
.param hold = 1
vteg teg 0 pwl(0 0 10u 0 11u 0.08 {10u + 1*hold} 0.08 {10u + 1*hold + hold/100} 0.075 {10u + 2*hold} 0.075 {10u + 2*hold + hold/100} 0.07 {10u + 3*hold} 0.07 {10u + 3*hold + hold/100} 0.065 {10u + 4*hold} 0.065 {10u + 4*hold + hold/100} 0.06 {10u + 5*hold} 0.06 {10u + 5*hold + hold/100} 0.055 {10u + 6*hold} 0.055 {10u + 6*hold + hold/100} 0.05 {10u + 7*hold} 0.05 {10u + 7*hold + hold/100} 0.045 {10u + 8*hold} 0.045 {10u + 8*hold + hold/100} 0.04 {10u + 9*hold} 0.04 {10u + 9*hold + hold/100} 0.035)
rteg teg vin 10
xchip vin rail ready en 0 ticstart
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

.control
save v(teg) v(vin) v(xchip.osc) v(xchip.vddr)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let goal = 0
let fired = 0
let window = 2e-3
set probe_osc = xchip.osc
set probe_vddr = xchip.vddr
.endc
.include period_probe.spice
.control


let hold = 20 * period
alterparam hold = $&hold
reset

* Main run: every level, 100 points a period of the 80 mV ring at most
let stop = 10e-6 + 10 * hold
let step = period / 100
tran $&step $&stop 0 $&step
let goal = stop
.endc
.include run_check.spice
.control
let level = v(teg)
let vin = v(vin)
let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
set wr_singlescale
set wr_vecnames
wrdata minvin.txt vin level osc vddr
.endc
.end
