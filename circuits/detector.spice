* Rail detector with Schmitt hysteresis, powered from rail
* The taps are ports because the divider's well diodes sit in detector_wells beside the detector
.subckt detector rail ready readyb tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* The trip is the rail at which a stacked nfet on a 3/8 tap of RAIL sinks more than four copies of
* a reference current, the leakage of nfets at zero gate drive. The 2/4 sink against 4/0.5
* references carries part of the short-channel threshold difference, so the trip rises 1.5 mV/K
* (0.48 V at 0 C, 0.59 V at 70 C, tt, on the slow ramp of the detector bench) instead of the
* 2 mV/K of a ratio of like devices. Every node that follows RAIL carries capacitance in the ratio
* of its DC level, the mirror gate included, so the trip holds at the pump's 0.1 V/ms and moves
* less at the faster slopes of the 300 mV start-up.

* divider
* Eight identical diode nfets, each in its own p-well on its source, so that the taps are exactly
* k/8 of RAIL. 1/8 units keep the divider under 1 pA at ss_cold with RAIL at 0.8 V.
xdiv1 tap1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv2 tap2 tap2 tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv3 tap3 tap3 tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv4 tap4 tap4 tap3 tap3 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv5 tap5 tap5 tap4 tap4 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv6 tap6 tap6 tap5 tap5 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv7 tap7 tap7 tap6 tap6 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiv8 rail rail tap7 tap7 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider capacitors
* 300 fF across every leg hold the 1/8 steps at any slope. Each tap's p-well junction pulls it
* toward RAIL at speed, and the sink's gates load tap 3, so the trims to VSS were set on the drawn
* layout's extraction: every tap within 0.5 % of k/8 as RAIL passes 0.55 V at 25.6 V/ms, ff_hot,
* 70 C (detector_alone). Taps 6 and 7 need none. The bottom plates sit on the lower node, and
* Magic gives their capacitance to the substrate.
xleg1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg2 tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg3 tap3 tap2 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg4 tap4 tap3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg5 tap5 tap4 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg6 tap6 tap5 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg7 tap7 tap6 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xleg8 rail tap7 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xtrim1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=7.445 l=7.445 $ 115 fF
xtrim2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 $ 47 fF
xtrim3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF
xtrim4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=2.43 l=2.43 $ 13 fF
xtrim5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=1.71 l=1.71 $ 6.9 fF

* reference
* Nine 4/0.5 nfets at zero gate drive, and a tenth at the end of the cell. With them the whole
* detector draws 5.7 pA (ss_cold, 0 C), 89 pA (tt, 27 C) and 2.7 nA (ff_hot, 70 C) at 0.75 V,
* inside the pump's load budget at each.
* Their drains load the mirror gate, so more of them would lag a fast ramp more
xref1 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref2 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref3 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref5 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref6 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref7 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref8 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref9 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror
* Four copies pull sense up while READY is low, one once it is high, so the rail must fall by
* ln 4 of the sink's gate drive over the tap ratio before READY falls: 87 to 145 mV over the
* corners at 0 and 70 C on the slow ramp. The switches that drop three copies sit between RAIL and
* the copies' sources. On the drain side their 0.42/8 gates hung about 80 fF on sense, and the
* fast trip at ff_hot, 70 C, was 30 mV later.
xmirror bias bias rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull1 sense bias rail rail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull2 sense bias s2 rail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull3 sense bias s3 rail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull4 sense bias s4 rail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut2 s2 x rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: a 0.42/1 leaked enough at ff_hot to leave 19 mV of hysteresis
xcut3 s3 x rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcut4 s4 x rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink on tap 3
* Two 2/2 in series, one 2/4 in effect
xsink1 sense tap3 sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sink tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror gate held to RAIL
* The references cannot move the mirror gate at the pump's fast slopes, so 100 fF to RAIL keep its
* gate drive near its DC value. It cannot be much larger: at 0 C even 0.1 V/ms outruns the
* references, so a held gate leaves the mirror weak and READY early (0.459 V at tt, 0 C, drawn).
xhold rail bias sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93

* second stage
* x rises once sense falls a pfet threshold under RAIL. A 0.42/4 gate puts a quarter of the old
* 1/4's capacitance on sense, and a shorter one leaked enough at ff to lift x below 0.3 V of RAIL.
xsecond x sense rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 x vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs
* READYB's short pfet follows RAIL at 25 V/ms, so the stop gate keeps G low while pumping. READY's
* inverter is skewed the other way: with READYB at RAIL its nfet holds READY under a tenth of RAIL
* from 0.1 V up, where a 0.42/4 nfet against a 0.42/1 pfet let READY follow RAIL at ff_hot.
* x carries a MIM to VSS so that it does not ride RAIL into READYB's threshold on a fast ramp.
xbarp readyb x rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbarn readyb x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp ready readyb rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn ready readyb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxcap x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* a tenth reference of 3/0.5 lifts the trip by 7 mV, which centres 30 samples at tt 0 C (least
* 0.456 V) against the chain's top (0.641 V at tt 70 C); it sits last in the cell so that the
* other devices keep the mismatch draws of the runs that sized them
xref10 bias vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
