* ready_low: start-up of the chain with the low-input ring from a 200 mV input step, 5 pF on RAIL
.include ../circuits/ticstart_low.spice
xchip vin rail ready en 0 ticstart_low

.control
set record = ready_low.txt
.endc
.include ready_run.spice
.end
