* Power-down header with the VDDR store
.subckt header vin g vddr vss
xpass vddr g vin vin sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.1 mV drop at 80 mV into 40 Mohm (2 nA), tt; W = 10 gave 11.7 mV
xwell vss vin sky130_fd_pr__model__parasitic__diode_ps2nw_card area=210 perim=112 $ n-well of xpass, 52 x 4 um

* store for the clock edges, bottom plate on VSS so that its 0.14 pF to substrate is shorted
xstore vddr vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF: run-on after the cut is under two periods at 25 nA

cvddr vddr vss 5f
.ends
