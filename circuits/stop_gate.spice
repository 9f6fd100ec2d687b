* Stop gate: NAND of READYB and EN from RAIL, driving the header gate
.subckt stop_gate rail readyb en vin g vss
* The n-well of both PMOS is on RAIL, and its diode sits in stop_gate_wells beside the cell
xpready g readyb rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: 44 pA off leakage at ff_hot, and G still reaches RAIL 15 us after READY at ss_cold
xpen g en rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpready
xnready g readyb series vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: holds G under 15 mV against the PMOS leakage while RAIL is 0.1 V, ff_hot
xnen series en vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xnready

* hold
* G has no drive while RAIL is low, so the VIN step couples through the header's gate. The
* clamp takes that charge, and costs RAIL 0.55 V x 0.38 pF, about 40 mV out of 5 pF, at the trip.
xhold g vin vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 76 pA at VIN = 200 mV, tt, drawn from RAIL once G is high
xclamp vss g sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 320 fF: a 1 us VIN step to 200 mV lifts G by 27 mV at ff_hot (34 mV with 227 fF)
.ends
