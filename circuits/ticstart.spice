* ticstart top level
.include sbi_ring.spice
.include pump.spice
.include sbi_stage.spice
.include sbi_ring_wells.spice
.include clock_buffer.spice
.include clock_buffer_wells.spice
.include pump_stage.spice
.include pump_wells.spice
.include detector.spice
.include detector_wells.spice
.include header.spice
.include stop_gate.spice
.include stop_gate_wells.spice

.subckt ticstart vin rail ready en vss
xheader vin g vddr vss header
xring osc oscb fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr vss sbi_ring
xwells fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 vddr vss sbi_ring_wells
xbuffer osc oscb clk clkb ba1 ba2 ba3 bb1 bb2 bb3 vddr vss clock_buffer
xbuffer_wells ba1 ba2 ba3 bb1 bb2 bb3 clk clkb vddr vss clock_buffer_wells
xpump vddr rail clk clkb pn1 pn2 pn3 pn4 vss pump
xpump_wells vddr pn1 pn2 pn3 pn4 rail vss pump_wells
xdetector rail ready readyb tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss detector
xdetector_wells tap1 tap2 tap3 tap4 tap5 tap6 tap7 rail vss detector_wells
xstop rail readyb en vin g vss stop_gate
xstop_wells rail vss stop_gate_wells

* Wire loads between the blocks
cw_vddr vddr vss 20f
cw_g g vss 3f
cw_readyb readyb vss 2f
cw_ready ready vss 2f
.ends
