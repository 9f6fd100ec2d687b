* ready: start-up from a 200 mV input step, 5 pF on RAIL, EN tied to RAIL through 100 kohm
.include ../circuits/ticstart.spice
xchip vin rail ready en 0 ticstart

.control
set record = ready.txt
.endc
.include ready_run.spice
.end
