* Power-down header with the VDDR store
.subckt header vin g vddr vss

* pass device, four fingers of 35/0.35
* The clock buffer's leakage (31 of 36 pA at 80 mV, ss 0 C) is the load. 140 um drops 2.8 % of VIN
* there, where 50 um dropped 6.4 % and cost the ring 10 % of swing. Gate charge is 0.12 pF up to
* 0.6 V, which with the stop gate's clamp puts about 0.46 pF on G
xpass vddr g vin vin sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=4 ad=35 as=37.8 pd=142 ps=212.16
xwell vss vin sky130_fd_pr__model__parasitic__diode_ps2nw_card area=222 perim=86 $ n-well of xpass, 37 x 6 um

* store for the clock edges, bottom plate on VSS so that its 0.14 pF to substrate is shorted
xstore vddr vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF: run-on after the cut is under two periods at 25 nA

cvddr vddr vss 5f
.ends
