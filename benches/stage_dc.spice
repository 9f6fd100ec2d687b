* stage_dc: DC transfer of one self-bias inverter stage at VIN, with its own well diodes
.include ../circuits/sbi_stage.spice
.include ../circuits/sbi_ring_wells.spice

* One stage's wells are fb; the other ten stages' diodes hang on nodes of their own
vsupply vddr 0 {vdd}
vinput in 0 0
xstage in out fb vddr 0 sbi_stage
xwells fb spare2 spare3 spare4 spare5 spare6 spare7 spare8 spare9 spare10 spare11 vddr 0 sbi_ring_wells

* Switching point where the output meets the input, and the small-signal gain there
.dc vinput 0 {vdd} {vdd / 8000}
.control
run
let gap = v(out) - v(in)
let slope = deriv(v(out))
let fb = v(fb)
meas dc vm_v find v(in) when gap=0
meas dc slope_at_vm find slope when gap=0
meas dc fb_at_vm find fb when gap=0
let top = vecmax(v(in))
let vm_mv = vm_v * 1000
let vm_offset_mv = (vm_v - top / 2) * 1000
let gain = -slope_at_vm
let fb_at_vm_mv = fb_at_vm * 1000
print vm_mv vm_offset_mv gain fb_at_vm_mv
.endc
.end
