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

* Leakage settles through the supply decoupling, so the run is long against its time constant
tran 10u 0.5 0 10m
let iteg_ready = i(vteg_ready)
let iteg_disabled = i(vteg_disabled)
set wr_singlescale
set wr_vecnames
wrdata quiet.txt iteg_ready iteg_disabled
meas tran vddr_ready_v find v(xready.vddr) at=0.5
meas tran vddr_disabled_v find v(xdisabled.vddr) at=0.5
.endc
.end
