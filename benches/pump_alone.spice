Pump alone: open-circuit rail at 200 mV, clocked by ideal anti-phase sources at the ring's period
.include ../circuits/pump.spice
.include ../circuits/pump_stage.spice
.include ../circuits/pump_wells.spice

* input and clocks
* ring_period is the corner's ring period at 200 mV, given by the row
.param edge = {0.03 * ring_period}
vin in 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {ring_period / 2 - edge} {ring_period})
vclkb clkb 0 pulse({vdd} 0 0 {edge} {edge} {ring_period / 2 - edge} {ring_period})

* pump, its wells and the open rail
xpump in rail clk clkb n1 n2 n3 n4 0 pump
xpump_wells in n1 n2 n3 n4 rail 0 pump_wells
crail rail 0 0.5p

* Gear integration: with trapezoidal steps the ideal clock sources on pure capacitance stopped the
* ff_hot run on a step that was too small, 204 periods in
.options method=gear

* run length in ring periods
* The slow corner settles last, as its pfets pass only 0.9 nS. Its rail was 9 mV short of the end
* after 200 periods on the drawn pump, and moves 16 uV over the last 20 of 400
.param periods = 400
.param window = 10
.tran {ring_period / 100} {periods * ring_period} 0 {ring_period / 50}

* settled rail: the mean over the last ten whole periods
.meas tran rail_open_v avg v(rail) from={(periods - window) * ring_period} to={periods * ring_period}
* the ten periods before, to show that the run is long enough
.meas tran rail_before_v avg v(rail) from={(periods - 2 * window) * ring_period} to={(periods - window) * ring_period}
.end
