* Aborted-run check, included right after a bench's main transient. The deck sets `goal` (the
* time that the run must reach) and `fired` (1 where its own stop condition holds at the last
* point) first. A run that ends short of its goal with its condition unmet was aborted by an
* analysis error, so the bench ends there with an error instead of measuring a cut record. The
* last point can fall a few ppm short of the stop time on a clean run (2 ppm in `settle` at ff
* with high R and C), so only a run that ends more than 0.01 % short counts as aborted.
.control
let reached = time[length(time) - 1]
if reached < goal * 0.9999
  if fired < 0.5
    echo run_check: error: the transient stopped at $&reached s of $&goal s
    quit 1
  end
end
.endc
