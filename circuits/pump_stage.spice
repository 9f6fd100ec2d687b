* Cross-coupled charge-pump stage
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
* 2 pF each, the most that the area and the buffer allow, since the output resistance goes as 1/C
xca a clk sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb b clkb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cplate_a clk vss 17.4f
cplate_b clkb vss 17.4f

* wells
* The deep n-well sits on in with the p-well, so their junction is never biased. On out it was
* forward biased by nearly VDDR at start-up, when out still lags in, and at 300 mV ss_cold the
* transient stopped on the kit card's sidewall charge past about 0.27 V of forward bias.
* p-well 24 x 5 um around both NMOS, deep n-well 30 x 11 um under it only
xdn vss in sky130_fd_pr__model__parasitic__diode_ps2dn_card area=330 perim=82
* n-well of both PMOS on out, 8 x 5 um, 4.5 um clear of the deep n-well
xnw vss out sky130_fd_pr__model__parasitic__diode_ps2nw_card area=40 perim=26

* local wires, 30 um from each plate to its four gates and drains
cwire_a a vss 3f
cwire_b b vss 3f
.ends pump_stage
