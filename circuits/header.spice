* Power-down header with the VDDR store
.subckt header vin g vddr vss

* pass device, two fingers of 45/0.35
* The n-well sits on VSS. Its forward bias of VIN doubles the on-current at 80 mV, ss 0 C, and it
* moves the gate-to-well charge off VIN, so a 200 mV step lifts G by 23 mV at ff 70 C (28 mV for
* 50 um with the well on VIN). At 300 mV, ff 70 C, with G at 0.8 V, VIN then feeds 2.2 nA, most of
* it through the source junction into the well. The vertical pnp of that junction is not in the
* schematic, and the kit's pnp_05v5 scaled to the source area gives about 3.5 nA more there. The
* well needs no diode card, since it is on the substrate's potential. Loaded by the buffer's and the
* ring's leakage at 80 mV, 90 um drops 2.50 % of VIN at ss 0 C (49 pA) and 2.67 % at ss 70 C
* (5.6 nA) in header_alone
xpass vddr g vin vss sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=2 ad=22.5 as=26.1 pd=91 ps=181.16

* store for the clock edges
* One 1.0 pF unit. VDDR's ripple is the header's own drop while the buffer and the pump draw their
* edge current, which lasts microseconds against the header's 15 kohm times the store, so a larger
* store does not lower it: 0.86 % of VIN with 0.5 pF and 0.80 % with 20 pF at ss_cold, 200 mV, and
* 1.19 and 0.94 % at ff_hot, 300 mV (`ready` with the store changed). layout/header.py draws one unit
* for each xstore line, so the store is resized here alone
xstore1 vddr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends
