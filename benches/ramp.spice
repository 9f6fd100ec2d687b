* ramp: whole chain while VIN ramps from 0 to 200 mV over 1000 periods of the 200 mV ring
.include ../circuits/ticstart.spice

* The probe runs the ramp as a 1 us step, then the ramp is set to 1000 of the periods it finds
.param ramp_time = 1u
vteg teg 0 pwl(0 0 10u 0 {10u + ramp_time} {vdd})
rteg teg vin 10
xchip vin rail ready en 0 ticstart
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

* Seeded device noise at one ring node, so that a slow ramp cannot leave the ring at its metastable point
.param noise_step = 1u
.param noise_amps = 1p
inoise 0 xchip.osc trrandom(2 {noise_step} 0 {noise_amps} 0)

.control
save v(vin) i(vteg) v(rail) v(ready) v(xchip.osc) v(xchip.vddr) v(xchip.g)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let goal = 0
let fired = 0
let window = 200e-6
set probe_osc = xchip.osc
set probe_vddr = xchip.vddr
.endc
.include period_probe.spice
.control


* Noise current from the shot noise of the node's stage at its DC point (2 q I over the Nyquist band of the step)
op
let stage_current = abs(i(vteg))
let noise_step = period / 50
let noise_amps = sqrt(2 * 1.602e-19 * stage_current / (2 * noise_step))
echo noise_amps_a = $&noise_amps
let ramp = 1000 * period
alterparam ramp_time = $&ramp
alterparam noise_step = $&noise_step
alterparam noise_amps = $&noise_amps
reset

* Main run: the ramp and up to 330 ring periods at 200 mV, stopped once READY is up
let stop = 10e-6 + ramp + 330 * period
let step = period / 50
stop when v(ready) > 0.4
tran $&step $&stop 0 $&step
let goal = stop
let fired = v(ready)[length(time) - 1] gt 0.4
.endc
.include run_check.spice
.control
let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
let g = v(xchip.g)
let iteg = i(vteg)
let vin = v(vin)
let rail = v(rail)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin iteg rail ready osc vddr g
.endc
.end
