* Rail detector with Schmitt hysteresis, powered from rail
.subckt detector rail ready readyb vss

* Every NMOS that sets the trip is 1 um wide and about 7 um long, so the corner shifts of the
* width and length terms are equal and the trip is a ratio of like subthreshold devices. It
* therefore follows absolute temperature, 0.48 V at 0 C to 0.62 V at 70 C, with the corners
* within 15 mV of each other. Branch currents are a few pA at ss_cold, so simulate with gmin
* of 1e-14 or less (the default 1e-12 S across every junction lifts the trip past 0.65 V there).

* divider
xtop1 rail rail tap3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in parallel: 30 pA at 0.75 V, tt
xtop2 rail rail tap3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop3 rail rail tap3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop4 rail rail tap3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper1 tap3 tap3 tap2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper2 tap3 tap3 tap2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper3 tap3 tap3 tap2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper4 tap3 tap3 tap2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlower1 tap2 tap2 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlower2 tap2 tap2 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlower3 tap2 tap2 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlower4 tap2 tap2 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom1 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap1 is 0.18 of rail with the body effect above it
xbottom2 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom3 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom4 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference
xref1 bias tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 17 pA at 0.75 V, tt, a little over half the divider current
xref2 bias tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
xmirror bias bias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so Vsg is 80 mV at the trip at ff_hot (a 2/8 passes 250 pA at 50 mV there)
xsource1 sense bias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmirror
xsource2 sense bias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xextra1 sense bias extra rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pull-up drops out at READY: 100 mV hysteresis, tt
xextra2 sense bias extra rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* A fast ramp leaves bias low, so the pull-up is strong and the trip comes late, never early.
* Without this capacitor ss_cold flagged READY at 0.41 V on a 0.3 s ramp.
xhold vss bias sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF
chold_plate bias vss 2.9f

* hysteresis switch
xcut1 middle ready rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series: one 0.42/8 leaked 35 pA at ff_hot and left 38 mV of hysteresis
xcut2 extra ready middle rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator pull-down
xpull1 sense tap2 stack1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the rising trip: 0.52 V tt 27 C, 0.48 V tt 0 C, 0.62 V ff 70 C
xpull2 stack1 tap2 stack2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull3 stack2 tap2 stack3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull4 stack3 tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=7.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
xfirstp ready sense rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so READY stays low while RAIL is too low to decide
xfirstn ready sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong, as above
xsecondp readyb ready rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong, so READYB follows RAIL and the stop gate keeps G low
xsecondn readyb ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, as above

* n-well of every PMOS, 20 x 24 um
xwell vss rail sky130_fd_pr__model__parasitic__diode_ps2nw_card area=480 perim=88

* wires
ctap1 tap1 vss 1.5f
ctap2 tap2 vss 2f
ctap3 tap3 vss 1.5f
cbias bias vss 4f
csense sense vss 3f
cready ready vss 1f
creadyb readyb vss 2f
.ends
