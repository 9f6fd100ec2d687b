* ring_low: whole chain with the low-input ring from an input step, 5 pF and the detector on RAIL
.include ../circuits/ticstart_low.spice
xchip vin rail ready en 0 ticstart_low

.control
set record = ring_low.txt
.endc
.include swing_run.spice
.end
