* ring_alone: the ring and its well diodes from an 80 mV step, loaded by the clock buffer and the pump
.include ../circuits/sbi_ring.spice
.include ../circuits/sbi_stage.spice
.include ../circuits/sbi_ring_wells.spice
.include ../circuits/header.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/clock_buffer_wells.spice
.include ../circuits/pump.spice
.include ../circuits/pump_stage.spice
.include ../circuits/pump_wells.spice

* TEG and header, whose gate is pulled to VSS as the stop gate holds it before READY
vteg teg 0 pwl(0 0 10u 0 11u {vdd})
rteg teg vin 10
xheader vin g vddr 0 header
rhold g 0 10k

* ring and its load
xring osc oscb fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr 0 sbi_ring
xwells fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr 0 sbi_ring_wells
xbuffer osc oscb clk clkb ba1 ba2 ba3 bb1 bb2 bb3 vddr 0 clock_buffer
xbuffer_wells ba1 ba2 ba3 bb1 bb2 bb3 clk clkb vddr 0 clock_buffer_wells
xpump vddr rail clk clkb pn1 pn2 pn3 pn4 0 pump
xpump_wells vddr pn1 pn2 pn3 pn4 rail 0 pump_wells
crail rail 0 5p

.control
save v(vin) i(vteg) v(osc) v(vddr) v(g)

* Control values are made before the first analysis, so that they live in the constant plot
let stop = 0
let step = 0
let window = 2e-3
set probe_osc = osc
set probe_vddr = vddr
.endc
.include period_probe.spice
.control

* Main run: 45 ring periods, 200 points a period at most, written for the ring80 measurement.
* The probe can read the period short at ss_cold, and the measurement needs 30 whole periods
let stop = 10e-6 + 45 * period
let step = period / 200
tran $&step $&stop 0 $&step
let osc = v(osc)
let vddr = v(vddr)
let g = v(g)
let vin = v(vin)
let iteg = i(vteg)
set wr_singlescale
set wr_vecnames
wrdata ring80.txt vin iteg osc vddr g
.endc
.end
