* park: 200 mV step, 5 pF on RAIL, no main converter, EN pulled low once RAIL passes 0.35 V
.include ../circuits/ticstart.spice

* TEG and load
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
xchip vin rail ready en 0 ticstart
crail rail 0 5p
cready ready 0 20f

* EN drive
* A bench source copies RAIL onto EN through 10 kohm until RAIL first passes 0.35 V. A latch
* capacitor then settles at 1 V with a 1 us time constant and takes the source to 0, where it
* stays. The charging current tapers to zero at 1 V rather than switching off there, and turns on
* over a few mV of RAIL around 0.35 V, because a hard switch at either end stalls the time step
* (at tt a hard turn-on held the run for more than 20 min at the crossing).
bset 0 park i = 1u * 0.5 * (1 + tanh((v(rail) - 0.35) / 2m)) * max(1 - v(park), 0)
cpark park 0 1p
* Only the capacitor holds park at DC, so the operating point is singular there and ngspice would
* fall back to a transient one. The latch starts open
.ic v(park)=0
ben drive 0 v = v(rail) * (1 - min(max(v(park), 0), 1))
ren drive en 10k

.control
save v(vin) i(vteg) v(rail) v(park) v(xchip.osc) v(xchip.vddr)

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

* EN falls within 330 periods of the step, and the run goes on 55 periods after that
let step = period / 100
let stop = 10e-6 + 390 * period
let bound = 10e-6 + 330 * period
stop when v(park) > 0.5
stop when time > $&bound
tran $&step $&stop 0 $&step
let last = time[length(time) - 1]
if last < bound
  delete all
  let bound = last + 55 * period
  stop when time > $&bound
  resume
end
let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
let iteg = i(vteg)
let vin = v(vin)
let rail = v(rail)
let park = v(park)
set wr_singlescale
set wr_vecnames
wrdata park.txt vin iteg rail park osc vddr
.endc
.end
