* Swing run shared by the ring decks. The deck includes its top level, places it as xchip and sets
* `record`, the file that the waveforms go to, before it includes this file.

* TEG and load
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
crail rail 0 5p
ren rail en 100k
cready ready 0 20f

.control
save v(vin) i(vteg) v(xchip.osc) v(xchip.vddr) v(xchip.g)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let window = 2e-3
let wanted = 36
let extensions = 0
let edges = 0
let reach = 0
let last = 0
let count = 0
set probe_osc = xchip.osc
set probe_vddr = xchip.vddr
.endc
.include period_probe.spice
.control

* Main run: 36 rising edges of OSC after the step, 100 points a period at most
* A slow start would leave fewer edges in a fixed record, so the run is paused at each reach, its
* edges are counted, and it resumes for the edges still missing, at most four times. The stop time
* bounds the whole run at 200 periods.
* 100 points a period move the swing by under 0.02 points against 200 (ff_hot, 70 C) at 30 % less CPU
let step = period / 100
let stop = 10e-6 + 200 * period
let reach = 10e-6 + wanted * period
stop when time > $&reach
tran $&step $&stop 0 $&step
while extensions <= 4

  * an analysis that ends short of its reach has failed
  let count = length(time)
  let last = time[count-1]
  if last < reach
    echo Error: the transient ended at $&last s, short of $&reach s
    quit 1
  end

  * rising edges through half of VDDR, after the step
  let high = (v(xchip.osc) gt (v(xchip.vddr) / 2)) * (time gt 11e-6)
  let ups = high[1,count-1] - high[0,count-2]
  let edges = mean(ups gt 0) * (count - 1)
  if edges >= wanted
    break
  end
  if extensions = 4
    break
  end

  let extensions = extensions + 1
  let reach = reach + (wanted - edges + 2) * period
  delete all
  stop when time > $&reach
  resume
end
echo swing record of $&edges edges after $&extensions extensions

let osc = v(xchip.osc)
let vddr = v(xchip.vddr)
let g = v(xchip.g)
let vin = v(vin)
let iteg = i(vteg)
set wr_singlescale
set wr_vecnames
wrdata $record vin iteg osc vddr g
.endc
