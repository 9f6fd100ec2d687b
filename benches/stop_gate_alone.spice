* stop_gate_alone: how far a VIN step lifts G through the header's gate while RAIL is still 0
.include ../circuits/stop_gate.spice
.include ../circuits/stop_gate_wells.spice
.include ../circuits/header.spice

* RAIL held at 0, READYB and EN on it
vrail rail 0 0
xstop rail rail rail vin g 0 stop_gate
xwells rail 0 stop_gate_wells

* TEG stepped from 0 to 200 mV in 1 us, header with a 20 pF store on VDDR
vteg teg 0 pwl(0 0 1u 0.2)
rteg teg vin 10
xheader vin g vddr 0 header
cstore vddr 0 20p

* Window
* G keeps rising while VDDR charges through the header (up to 123 us at ss_cold, 0 C), then the hold
* device lets it down. hold_tau_us, the time from the peak to a fall of 1/e, stands for the hold's
* time constant on G: 20 us at ff_hot, 70 C, but 1.09 ms at ss_cold, 0 C. The window runs 12 ms,
* past ten of the slowest, and G ends it under 1 uV at every corner.
.tran 10n 12m 0 200n
.control
run
meas tran g_peak_v max v(g) from=0 to=12m
meas tran g_peak_at max_at v(g) from=0 to=12m
let fallen = g_peak_v / exp(1)
meas tran g_fall_at when v(g)=$&fallen fall=last
let g_end_uv = 1e6 * v(g)[length(time) - 1]
let g_peak_mv = 1000 * g_peak_v
let g_peak_us = 1e6 * g_peak_at
let hold_tau_us = 1e6 * (g_fall_at - g_peak_at)
echo g_peak_mv = $&g_peak_mv
echo g_peak_us = $&g_peak_us
echo hold_tau_us = $&hold_tau_us
echo g_end_uv = $&g_end_uv
.endc
.end
