* ring80: whole chain from an 80 mV input step, 5 pF and the detector on RAIL
.include ../circuits/ticstart.spice
xchip vin rail ready en 0 ticstart

.control
set record = ring80.txt
.endc
.include swing_run.spice
.end
