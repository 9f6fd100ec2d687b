* Ring period probe, shared by the ring benches. The deck's own .control block sets, before it:
*   set probe_osc = <ring node>, set probe_vddr = <ring supply>, let window = <first probe length, s>
* and reads `period` after it. The probe's vectors are made before its first analysis, so that
* they live in the constant plot. A run that holds too few edges is lengthened fourfold, at most
* ten times, until its second half holds four rising edges of the ring node through half the ring
* supply, which leaves at least 125 points a period. A run that ends short of its window was aborted by an analysis error, and the bench
* ends there with an error rather than retrying it as a slow ring.
.control
let span = 0
let period = 0
let edges = 0
let tries = 0
while edges < 4
  let tries = tries + 1
  if tries > 10
    break
  end
  let probe_step = window / 1000
  tran $&probe_step $&window
  let reached = time[length(time) - 1]
  if reached < window * 0.9999
    echo probe: error: the transient stopped at $&reached s of $&window s
    quit 1
  end
  let high = v($probe_osc) gt (v($probe_vddr) / 2)
  let count = length(high)
  let middle = floor(count / 2)
  let ups = high[middle+1,count-1] - high[middle,count-2]
  let edges = mean(ups gt 0) * (count - 1 - middle)
  let span = window - time[middle]
  let window = window * 4
end
let period = span / max(edges, 1)
echo probe_period_s = $&period
.endc
