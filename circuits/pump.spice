* Five-stage cross-coupled charge pump from VDDR to RAIL
* The inner nodes are ports because their well diodes sit in pump_wells beside the pump
.subckt pump in out clk clkb n1 n2 n3 n4 vss

* stages
x1 in n1 clk clkb vss pump_stage
x2 n1 n2 clk clkb vss pump_stage
x3 n2 n3 clk clkb vss pump_stage
x4 n3 n4 clk clkb vss pump_stage
x5 n4 out clk clkb vss pump_stage

.ends pump
