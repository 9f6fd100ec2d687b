# Design failures

Each entry is a failure that a simulation showed on the way, with its cause and the fix. The run that showed it is named in the entry.

## Ring

**Ring centred at typical dies at ff 70 C.** With the main nfet at 7.5/0.35 against a 5/2 pfet the stage switches at 40 mV at tt, but at ff 70 C the switching point moves to 61 mV of the 80 mV input and the gain at that point falls to 1.08, so the ring swings only 18 %. The pfet threshold moves about 90 mV between the corners against about 20 mV for the nfet. Fix: the nfet was widened to 14/0.35, which balances the margin at ss 0 C and ff 70 C (worst swing 72.7 % at ff 70 C). Ring-only block bench at 80 mV.

**Ring stalls at 80 mV, ff 70 C, with the combined models' p-well diode.** Each stage's well node stuck near 0 V with 7 pA flowing into it, and the swing was 0.02 %. The combined models give pw2dn (and ps2dn) a series resistance of 900e-12 ohm, a unit slip against the kit's own card (900 ohm). The internal node that this resistance adds has a conductance near 1e10 S, and its rounding error swamps a well current of a few pA. Fix: every well diode of the project is the kit's card from `libs.tech/ngspice/parasitics` through `models/wells.spice`, which also sets the kit's per-corner junction multipliers. Same bench, 72.7 %.

**Swing of 43 % at ss 0 C, 80 mV.** ngspice's default gmin of 1e-12 S across every junction passes about 80 fA at 80 mV, which is as large as the main pfet's current at ss 0 C and about a hundred times the kit's junction leakage there. Fix: `gmin=1e-15` for every simulation of the project. Same bench, 79.7 %.

**Three of 30 mismatch samples under 60 % at ss 0 C, 80 mV.** With the first-cut stage (14/0.35 against 5/2, one finger each) and the 50 um header, 30 samples at ss_cold 0 C gave 55.0 % and 58.7 %, and a third read as 0 (see the next entry). The nominal 65.7 % had little margin, and the stage's own N/P mismatch spread it. In ten samples with a 120 um header the swing had a sigma of 4.7 % of VIN, against 0.55 % with the four stage devices held free of mismatch. Half of the missing nominal margin was the header's drop (see the header entries). Fix: every stage device is three fingers of its old size, which gave a sigma of 2.3 % in the same ten samples, and the main nfet was set at 42 against 15 so that the least sample is about equal at ss 0 C and ff 70 C. `ring80` with 30 samples: 72.3 to 78.8 % at ss_cold 0 C and 69.0 to 73.7 % at ff_hot 70 C.

**A ring that started late read as 0 %.** One of those samples held 29 rising edges in its fixed 36-period record, under the 30 periods that `measure_swing` asks for, so a running ring was reported as stopped. Fix: `ring80` pauses at 36 periods, counts the edges after the step and resumes for the missing ones, at most four times. A transient that ends short of its pause point stops the bench with an error. `ring80` at ss_cold 0 C now takes one extension and records 38 edges.

**A wider main pfet lowered the swing at ss 0 C.** Widening the pfet from 5/2 to 6/2 to lift the slow end dropped the swing at ss_cold 0 C from 65 to 51 %. Above 5 um the kit selects its next pfet_01v8_lvt bin, which gives 0.108 against 0.167 pA/um at L = 2 and 80 mV there. Fix: the stage grows by fingers of 5/2, since the bins are chosen by the width of one finger.

**A wider feedback pfet slowed the 200 mV ring from 9.3 to 6.4 kHz at tt.** A stronger pull-up on the well node makes each edge regenerate later. Fix: the feedback pfet stays at the smallest width (0.42/2).

## Clock buffer and pump

**Buffer nfets without forward body bias.** With the same sizes on plain bodies, CLK stuck between 0.155 and 0.2 V at ss_cold and its rise took 51 % of the period at tt. Fix: every buffer nfet sits in one isolated p-well on VDDR, which raises its 200 mV current about four times (0.40 against 0.10 nA/um at tt). Buffer block bench with square-wave ring stand-ins.

**First buffer pfet at 0.42/1.** Its rise at ss_cold took half the period, and CLK and CLKB sat at the same level 45 % of the time. Fix: L = 0.42, which leaves the 9 % of overlap that the ring's own stage delay sets between two adjacent nodes.

**Pump pfets of 0.42/0.5 and 0.42/0.35.** At 0.42/0.5 the rail reached only 0.52 V after 150 periods at ss_cold, because the pfets are too weak there. At 0.42/0.35 their leakage cut the open-circuit rail at ff_hot to 0.78 V. A stopped pump at ff_hot with 1.2/0.5 pfets also passed 10 nA from RAIL back into VDDR. Fix: 2.4/1, which gives 1.048 V open-circuit at ff_hot, 2.3 nA of back-leak, and 51 periods to 0.55 V at ss_cold. Pump block bench.

**Pump transient stopped on a time step.** With the combined models' pw2dn the pump's p-well node lost every conductance to rounding. Fix: the kit's own well cards (see the ring entry above).

## Detector, header and stop gate

**Trip at 0.66 V at ss_cold.** The default gmin of 1e-12 S on every junction is larger than the detector's branch currents there. Fix: `gmin=1e-15`. `detector` at ss_cold, 0 C.

**Trip spread of 50 mV over corners.** nfets of 0.42 and 2 um width set against each other carry different narrow-width corner terms. Fix: every nfet that sets the trip is the same 1/7 unit (the corners now agree within 15 mV).

**Trip raised at ff_hot by the pfet mirror.** A 2/8 mirror passes 250 pA at 50 mV of gate drive at ff_hot, so a pA reference sat near zero Vsg. Fix: 0.42/20 mirror devices.

**Hysteresis of 38 mV at ff_hot.** One 0.42/8 switch in the pull-up leaked 35 pA when off. Fix: two 0.42/20 switches in series.

**READY at 0.41 V on a 0.3 s ramp at ss_cold.** The mirror gate followed RAIL through its gate capacitance and starved the pull-up, so the detector tripped early. Fix: a 206 fF MIM from the mirror gate to VSS, after which a fast ramp can only trip late.

**G rose to 27 mV at tt and 58 to 130 mV at ff_hot, 80 mV, during early pumping.** READYB sat at mid-rail while RAIL was low, and at ff_hot the NAND pfet leakage beat its nfets. Fix: skewed output inverters in the detector, NAND pfets of 0.42/8 and nfets of 8/0.35.

**G rose to 34 mV at ff_hot on a 1 us step to 200 mV** with a 227 fF clamp. Fix: 320 fF, with the detector's hysteresis raised to about 100 mV so that the rail drop from charging G at READY (27 to 45 mV) stays under half of it.

**Header drop of 11.7 mV at 80 mV** with W = 10 and 2 nA. Fix: W = 50 (2.1 mV).

**Header drop of 6.4 % of VIN at ss 0 C, 80 mV.** The load there is the clock buffer's leakage (31 of 36 pA, mostly its L = 0.35 pfets), and the 50/0.35 header passes only about 7 pA for each mV of drop at ss 0 C. With a 150 um header in a private run the ring's swing at ss_cold 0 C rose from 65 to 75 %, so the drop cost about 10 % of swing. `ring80` at ss_cold, 0 C.

**A 140 um header coupled the VIN step onto G.** With its well on VIN, 140/0.35 dropped 2.8 % at ss 0 C, but in `ready` G rose to 49 mV at tt and 60 mV at ff_hot (21 and 28 mV before), over the stop gate's 30 mV budget, because the gate-to-well charge ties G to VIN. A clamp to match would have taken G past 0.6 pF. Fix: the header's n-well sits on VSS and the pfet is 90/0.35 in two fingers. The forward well bias doubles its on-current at 80 mV, ss 0 C, and the gate-to-well charge now lands on VSS. It drops 2.3 % at ss_cold 0 C and 2.8 % at 70 C. G peaks at 2.5 to 23 mV in `ready` (tt, ss_cold, ff_hot), and the idle input current at ff_hot, 300 mV, is 2.2 nA, mostly the source junction into the well.

## Whole chain

**The ring ran on for more than 30 periods after READY at tt.** A 200 pF store on VDDR, sized for a 2 pC clock edge, kept the ring and the pump running from its charge after the header opened. The buffer's real edge charge is about 0.4 pC. Fix: a 20 pF store, after which the ring stops within one to three periods of READY at every corner and `ready_holds` is met. `ready` at tt.
