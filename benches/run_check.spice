* Aborted-run check, included right after a bench's main transient. The deck sets `goal` (the
* time that the run must reach) and `fired` (1 where its own stop condition holds at the last
* point) first. A run that ends short of its goal with its condition unmet was aborted by an
* analysis error, so the bench ends there with an error instead of measuring a cut record.
.control
let reached = time[length(time) - 1]
if reached < goal * 0.999999
  if fired < 0.5
    echo run_check: error: the transient stopped at $&reached s of $&goal s
    quit 1
  end
end
.endc
