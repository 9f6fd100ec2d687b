Clock buffer alone: CLK and CLKB edges into the pump, from two ring-like inputs at the ring's period
.include ../circuits/clock_buffer.spice
.include ../circuits/clock_buffer_wells.spice
.include ../circuits/pump.spice
.include ../circuits/pump_stage.spice
.include ../circuits/pump_wells.spice

* Supply and load
* VDDR from a source at the input level. The pump's rail is held at 0.5 V, inside the detector's
* window, where each stage passes its most charge a period.
vddr vddr 0 {vdd}
xpump vddr rail clk clkb pn1 pn2 pn3 pn4 0 pump
xpump_wells vddr pn1 pn2 pn3 pn4 rail 0 pump_wells
vrail rail 0 0.5

* Ring inputs
* Two adjacent ring nodes: a swing of VDDR, edges of two stage delays, the second node one stage
* delay behind the first, each through 1 Mohm
.param edge = {period / 11}
.param start = {2 * period}
vosc source_osc 0 pulse(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
voscb source_oscb 0 pulse({vdd} 0 {start + period / 22} {edge} {edge} {period / 2 - edge} {period})
rosc source_osc osc 1meg
roscb source_oscb oscb 1meg
cosc osc 0 10f
coscb oscb 0 10f

* Buffer with its well diodes
xbuffer osc oscb clk clkb a1 a2 a3 b1 b2 b3 vddr 0 clock_buffer
xwells a1 a2 a3 b1 b2 b3 clk clkb vddr 0 clock_buffer_wells

* 30 periods; the edges are read over the last two, once the pump's inner nodes have settled. The
* period also sits on a node, so that the control block can check that the run reached its end.
vperiod period_node 0 {period}
.tran {period / 400} {start + 30 * period} 0 {period / 400}
.control
save v(osc) v(clk) v(clkb) v(period_node)
run
let goal = 32 * v(period_node)[0]
let fired = 0
.endc
.include run_check.spice
.control
let osc = v(osc)
let clk = v(clk)
let clkb = v(clkb)
set wr_singlescale
set wr_vecnames
wrdata buffer.txt osc clk clkb
.endc
.end
