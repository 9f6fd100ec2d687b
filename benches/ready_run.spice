* Start-up run shared by the decks of the whole chain. The deck includes its top level, places it
* as xchip and sets `record`, the file that the waveforms go to, before it includes this file.

* TEG and load
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

.control
save v(vin) i(vteg) v(rail) v(ready) v(xchip.osc) v(xchip.vddr) v(xchip.g) v(xchip.clk) v(xchip.clkb)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let goal = 0
let fired = 0
let later = 0
let window = 200e-6
set probe_osc = xchip.osc
set probe_vddr = xchip.vddr
.endc
.include period_probe.spice
.control

* Main run: up to 330 ring periods after the step, and 30 more once READY is up
let stop = 10e-6 + 330 * period
* 100 points a period move RAIL at READY by 1.4 mV against 200 (tt) at 30 % less CPU
let step = period / 100
stop when v(ready) > 0.4
tran $&step $&stop 0 $&step
let goal = stop
let fired = v(ready)[length(time) - 1] gt 0.4
.endc
.include run_check.spice
.control
if fired > 0.5
  delete all
  let later = time[length(time) - 1] + 30 * period
  stop when time > $&later
  resume
  let goal = later
  let fired = 0
end
.endc
.include run_check.spice
.control
let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
let g = v(xchip.g)
let clk = v(xchip.clk)
let clkb = v(xchip.clkb)
let iteg = i(vteg)
let vin = v(vin)
let rail = v(rail)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata $record vin iteg rail ready osc vddr g clk clkb
.endc
