* quiet: input current at VIN with RAIL held by the main converter, READY high or EN low
.include ../circuits/ticstart.spice
.include open_chain.spice

* READY case: whole chain, EN tied to RAIL
vteg_ready teg_ready 0 pwl(0 0 10u 0 11u {vdd})
rteg_ready teg_ready vin_ready 10
xready vin_ready rail_ready ready_ready en_ready 0 ticstart
crail_ready rail_ready 0 5p
ren_ready rail_ready en_ready 100k
cready_ready ready_ready 0 20f
vhold_ready hold_ready 0 {rail_hold}
rhold_ready hold_ready rail_ready 10k

* EN case: stop-open chain, so that only EN can cut the header
vteg_disabled teg_disabled 0 pwl(0 0 10u 0 11u {vdd})
rteg_disabled teg_disabled vin_disabled 10
xdisabled vin_disabled rail_disabled ready_disabled en_disabled 0 open_chain
crail_disabled rail_disabled 0 5p
ren_disabled en_disabled 0 100k
cready_disabled ready_disabled 0 20f
vhold_disabled hold_disabled 0 {rail_hold}
rhold_disabled hold_disabled rail_disabled 10k

.control
save i(vteg_ready) i(vteg_disabled) v(xready.vddr) v(xdisabled.vddr) v(xready.g) v(xdisabled.g)

* A chain that is still powered after 0.25 ms (about a hundred ring periods at 300 mV, ff_hot)
* would oscillate for the rest of the run, so the run ends there with its current on record.
* Otherwise leakage settles through the supply store, and the run goes on for long against that
* time constant.
let goal = 0.25m
let fired = 0
stop when time > 0.25m
tran 10u 0.5 0 10m
.endc
.include run_check.spice
.control
let last = length(time) - 1
let powered_ready = v(xready.vddr)[last]
let powered_disabled = v(xdisabled.vddr)[last]
let goal = 0.5
let fired = (powered_ready gt 0.1) + (powered_disabled gt 0.1)
if fired < 0.5
  delete all
  resume
end
.endc
.include run_check.spice
.control
let iteg_ready = i(vteg_ready)
let iteg_disabled = i(vteg_disabled)
set wr_singlescale
set wr_vecnames
wrdata quiet.txt iteg_ready iteg_disabled
let last = length(time) - 1
let vddr_ready_v = v(xready.vddr)[last]
let vddr_disabled_v = v(xdisabled.vddr)[last]
echo vddr_ready_v = $&vddr_ready_v
echo vddr_disabled_v = $&vddr_disabled_v
.endc
.end
