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

* Ring period from a short run, lengthened until its second half holds four rising edges
* Control values are made before the first analysis, so that they live in the constant plot
let span = 0
let period = 0
let stop = 0
let step = 0
let last = 0
let later = 0
let window = 2e-3
let edges = 0
let tries = 0
while edges < 4
  let tries = tries + 1
  if tries > 10
    break
  end
  let probe_step = window / 2000
  tran $&probe_step $&window
  let high = v(xchip.osc) gt (v(xchip.vddr) / 2)
  let count = length(high)
  let middle = floor(count / 2)
  let ups = high[middle+1,count-1] - high[middle,count-2]
  let edges = mean(ups gt 0) * (count - 1 - middle)
  let span = window - time[middle]
  let window = window * 4
end
let period = span / max(edges, 1)
echo probe_period_s = $&period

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
