* hiccup: 200 mV step, 5 pF on RAIL, EN tied to RAIL through 100 kohm, no main converter, two READY cycles
.include ../circuits/ticstart.spice

* TEG and load
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
xchip vin rail ready en 0 ticstart
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

.control
save v(vin) i(vteg) v(rail) v(ready) v(xchip.osc) v(xchip.vddr) v(xchip.g)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let last = 0
let bound = 0
let window = 200e-6
set probe_osc = xchip.osc
set probe_vddr = xchip.vddr
.endc
.include period_probe.spice
.control

* Each stage ends on its own event or on its bound in ring periods: the first READY within 330
* periods of the step, its fall within 3000 periods while RAIL decays on pA, the second READY
* within 330 periods of that, then 30 periods for the second cycle's dip. A stage that hits its
* bound ends the run, and the figures then show which event is missing.
let step = period / 100
let stop = 10e-6 + 3690 * period
let bound = 10e-6 + 330 * period
stop when v(ready) > 0.4
stop when time > $&bound
tran $&step $&stop 0 $&step
let last = time[length(time) - 1]
if last < bound
  delete all
  let bound = last + 3000 * period
  stop when v(ready) < 0.1
  stop when time > $&bound
  resume
  let last = time[length(time) - 1]
  if last < bound
    delete all
    let bound = last + 330 * period
    stop when v(ready) > 0.4
    stop when time > $&bound
    resume
    let last = time[length(time) - 1]
    if last < bound
      delete all
      let bound = last + 30 * period
      stop when time > $&bound
      resume
    end
  end
end
let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
let g = v(xchip.g)
let iteg = i(vteg)
let vin = v(vin)
let rail = v(rail)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata hiccup.txt vin iteg rail ready osc vddr g
.endc
.end
