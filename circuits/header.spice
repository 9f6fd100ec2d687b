* Power-down header with the VDDR store
.subckt header vin g vddr vss

* pass device, two fingers of 45/0.35
* The n-well sits on VSS. Its forward bias of VIN doubles the on-current at 80 mV, ss 0 C, and it
* moves the gate-to-well charge off VIN, so a 200 mV step lifts G by 23 mV at ff 70 C (28 mV for
* 50 um with the well on VIN). At 300 mV, ff 70 C, with G at 0.8 V, VIN then feeds 2.2 nA, most of
* it through the source junction into the well. The vertical pnp of that junction is not in the
* schematic, and the kit's pnp_05v5 scaled to the source area gives about 3.5 nA more there. The
* well needs no diode card, since it is on the substrate's potential. The load is the clock buffer's leakage, 32 of 45 pA at 80 mV, ss 0 C,
* where 90 um drops 2.3 % of VIN
xpass vddr g vin vss sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=2 ad=22.5 as=26.1 pd=91 ps=181.16

* store for the clock edges
* 20 pF: run-on after the cut is under two periods at 25 nA. Identical units of 1.0 pF, bottom plates
* on VSS so that their capacitance to substrate is shorted. layout/header.py draws one unit for each
* xstore line, so the store is resized here alone.
xstore1 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore2 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore3 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore4 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore5 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore6 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore7 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore8 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore9 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore10 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore11 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore12 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore13 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore14 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore15 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore16 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore17 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore18 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore19 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstore20 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
