* Cross-coupled charge-pump stage
* Devices only: the drawn stage's wires and plates come from extraction, and its well diodes
* from pump_wells beside the pump
.subckt pump_stage in out clk clkb vss

* switches to in, in their own p-well on in
* 20 um gives 88 nS at 200 mV, tt: 23 us on 2 pF against a 47 us half period (190 us against
* 909 us at ss_cold). Wider leaks back at ff_hot, where 60 um lost 66 mV of open-circuit rail
xna a b in in sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnb b a in in sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switches to out, n-well on out
* The off leakage at ff_hot sets both the open-circuit rail there and the current that a stopped
* pump passes back from RAIL into VDDR. 2.4/1 leaks 1.8 nA and passes back 2.3 nA (1.2/0.5 passed
* back 10 nA). Its 0.9 nS at ss_cold is slow, so RAIL reaches 0.55 V only after 51 periods there
xpa a b out out sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb b a out out sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* flying capacitors, bottom plate on the clock
* 2 pF each, the most that the area and the buffer allow, since the output resistance goes as 1/C.
* Each is four 15.65 um units in parallel: 2.001 pF at tt against 2.005 pF of one 31.5 um plate.
xca1 a clk sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xca2 a clk sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xca3 a clk sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xca4 a clk sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb1 b clkb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb2 b clkb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb3 b clkb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcb4 b clkb sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends pump_stage
