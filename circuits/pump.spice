* Five-stage cross-coupled charge pump from VDDR to RAIL
.subckt pump in out clk clkb vss

* stages
x1 in n1 clk clkb vss pump_stage
x2 n1 n2 clk clkb vss pump_stage
x3 n2 n3 clk clkb vss pump_stage
x4 n3 n4 clk clkb vss pump_stage
x5 n4 out clk clkb vss pump_stage

* wires between stages, 40 um each
cwire1 n1 vss 4f
cwire2 n2 vss 4f
cwire3 n3 vss 4f
cwire4 n4 vss 4f
cwire_out out vss 4f

* clock lines along the five capacitor pairs, 180 um each
cwire_clk clk vss 18f
cwire_clkb clkb vss 18f
.ends pump
