* ring80: whole chain from an 80 mV input step, 5 pF and the detector on RAIL
.include ../circuits/ticstart.spice

* TEG and load
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
xchip vin rail ready en 0 ticstart
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

.control
save v(xchip.osc) v(xchip.vddr) v(xchip.g)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let window = 2e-3
set probe_osc = xchip.osc
set probe_vddr = xchip.vddr
.endc
.include period_probe.spice
.control

* Main run: 36 ring periods, 200 points a period at most
let stop = 10e-6 + 36 * period
let step = period / 200
tran $&step $&stop 0 $&step
let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
let g = v(xchip.g)
set wr_singlescale
set wr_vecnames
wrdata ring80.txt osc vddr g
.endc
.end
