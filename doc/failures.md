# Design failures

Each entry is a failure that a simulation showed on the way, with its cause and the fix. The run that showed it is named in the entry.

## Ring

**Ring centred at typical dies at ff 70 C.** With the main nfet at 7.5/0.35 against a 5/2 pfet the stage switches at 40 mV at tt, but at ff 70 C the switching point moves to 61 mV of the 80 mV input and the gain at that point falls to 1.08, so the ring swings only 18 %. The pfet threshold moves about 90 mV between the corners against about 20 mV for the nfet. Fix: the nfet was widened to 14/0.35, which balances the margin at ss 0 C and ff 70 C (worst swing 72.7 % at ff 70 C). Ring-only block bench at 80 mV.

**Ring stalls at 80 mV, ff 70 C, with the combined models' p-well diode.** Each stage's well node stuck near 0 V with 7 pA flowing into it, and the swing was 0.02 %. The combined models give pw2dn (and ps2dn) a series resistance of 900e-12 ohm, a unit slip against the kit's own card (900 ohm). The internal node that this resistance adds has a conductance near 1e10 S, and its rounding error swamps a well current of a few pA. Fix: every well diode of the project is the kit's card from `libs.tech/ngspice/parasitics` through `models/wells.spice`, which also sets the kit's per-corner junction multipliers. Same bench, 72.7 %.

**Swing of 43 % at ss 0 C, 80 mV.** ngspice's default gmin of 1e-12 S across every junction passes about 80 fA at 80 mV, which is as large as the main pfet's current at ss 0 C and about a hundred times the kit's junction leakage there. Fix: `gmin=1e-15` for every simulation of the project. Same bench, 79.7 %.

**A wider feedback pfet slowed the 200 mV ring from 9.3 to 6.4 kHz at tt.** A stronger pull-up on the well node makes each edge regenerate later. Fix: the feedback pfet stays at the smallest width (0.42/2).

## Clock buffer and pump

**Buffer nfets without forward body bias.** With the same sizes on plain bodies, CLK stuck between 0.155 and 0.2 V at ss_cold and its rise took 51 % of the period at tt. Fix: every buffer nfet sits in one isolated p-well on VDDR, which raises its 200 mV current about four times (0.40 against 0.10 nA/um at tt). Buffer block bench with square-wave ring stand-ins.

**First buffer pfet at 0.42/1.** Its rise at ss_cold took half the period, and CLK and CLKB sat at the same level 45 % of the time. Fix: L = 0.42, which leaves the 9 % of overlap that the ring's own stage delay sets between two adjacent nodes.

**Pump pfets of 0.42/0.5 and 0.42/0.35.** At 0.42/0.5 the rail reached only 0.52 V after 150 periods at ss_cold, because the pfets are too weak there. At 0.42/0.35 their leakage cut the open-circuit rail at ff_hot to 0.78 V. A stopped pump at ff_hot with 1.2/0.5 pfets also passed 10 nA from RAIL back into VDDR. Fix: 2.4/1, which gives 1.048 V open-circuit at ff_hot, 2.3 nA of back-leak, and 51 periods to 0.55 V at ss_cold. Pump block bench.

**Pump transient stopped on a time step.** With the combined models' pw2dn the pump's p-well node lost every conductance to rounding. Fix: the kit's own well cards (see the ring entry above).

**Chain stopped at 150 us at 300 mV, ss_cold.** Each pump stage's deep n-well sat on its output, which lags its input by up to VDDR while the pump starts. At 300 mV the first stage's p-well junction came within reach of 0.3 V of forward bias, and ngspice stopped with "Timestep too small" on that diode's internal node. A lone kit pw2dn card ramped past about 0.27 V of forward bias stops the same way (at 0, 27 and 70 C), and only with a perimeter given, so the kit card's sidewall charge is at fault. Fix: each stage's deep n-well sits on its input with the p-well, so that junction is never biased, and the PMOS keep their own n-well on the output. `settle` at ss_cold, 300 mV, now gives 1.286 V, and the 200 mV figures moved by under 1 mV (`settle` at every corner).

**The period probe retried an aborted run.** The probe took a transient that had stopped on an error as a short record and lengthened it fourfold, ten times over. Fix: the probe and every main run check that the transient reached its stop time, or met its own stop condition, and the bench ends with an error otherwise (`tests/test_benches.py`).

## Detector, header and stop gate

**Trip at 0.66 V at ss_cold.** The default gmin of 1e-12 S on every junction is larger than the detector's branch currents there. Fix: `gmin=1e-15`. `detector` at ss_cold, 0 C.

**Trip spread of 50 mV over corners.** nfets of 0.42 and 2 um width set against each other carry different narrow-width corner terms. Fix: every nfet that sets the trip is the same 1/7 unit (the corners now agree within 15 mV).

**Trip raised at ff_hot by the pfet mirror.** A 2/8 mirror passes 250 pA at 50 mV of gate drive at ff_hot, so a pA reference sat near zero Vsg. Fix: 0.42/20 mirror devices.

**Hysteresis of 38 mV at ff_hot.** One 0.42/8 switch in the pull-up leaked 35 pA when off. Fix: two 0.42/20 switches in series.

**READY at 0.41 V on a 0.3 s ramp at ss_cold.** The mirror gate followed RAIL through its gate capacitance and starved the pull-up, so the detector tripped early. Fix: a 206 fF MIM from the mirror gate to VSS, after which a fast ramp can only trip late.

**G rose to 27 mV at tt and 58 to 130 mV at ff_hot, 80 mV, during early pumping.** READYB sat at mid-rail while RAIL was low, and at ff_hot the NAND pfet leakage beat its nfets. Fix: skewed output inverters in the detector, NAND pfets of 0.42/8 and nfets of 8/0.35.

**G rose to 34 mV at ff_hot on a 1 us step to 200 mV** with a 227 fF clamp. Fix: 320 fF, with the detector's hysteresis raised to about 100 mV so that the rail drop from charging G at READY (27 to 45 mV) stays under half of it.

**Header drop of 11.7 mV at 80 mV** with W = 10 and 2 nA. Fix: W = 50 (2.1 mV).

## Whole chain

**The ring ran on for more than 30 periods after READY at tt.** A 200 pF store on VDDR, sized for a 2 pC clock edge, kept the ring and the pump running from its charge after the header opened. The buffer's real edge charge is about 0.4 pC. Fix: a 20 pF store, after which the ring stops within one to three periods of READY at every corner and `ready_holds` is met. `ready` at tt.

## Layout

**Every fb port shorted to the substrate.** The first extraction of the drawn ring (`signoff extract signoff/sbi_ring.toml sbi_ring`) joined all eleven well nets to VSS. The li from the p-well tap ran to the second column of the feedback nfet, which the layout script names a source, so it crossed onto the VSS column beside the substrate tap. Fix: the feedback nfet's columns swap roles, with its drain facing the p-well tap. LVS then matched.

**mcon not covered by li (KLayout ct.4).** 33 contacts of the main pfet sat 0.2 um above the edge of the diffusion, where the li of a licon column, which stopped 0.08 um past its first licon, did not reach. Fix: the li of every licon column spans at least the whole diffusion or tap. `signoff run signoff/sbi_ring.toml --only drc,lvs,pex`.

**Other device sizes broke the drawing.** The script reads W and L from `circuits/sbi_stage.spice`, so we drew the ring with four other size sets (main nfet 4 to 20 um, main pfet 3/4 to 12/3, feedback pfet L of 0.5 to 4) and ran DRC and LVS on each. They showed licons spaced 0.165 um where the column's first licon was off the 5 nm grid (licon.2), the pfet source bar 0.135 um from the drain columns with three fingers (li.3), the feedback pfet's gate contact merged with its source contact at L = 0.5 (osc, oscb and VDDR shorted), the fb li missing the p-well tap under a 3 um feedback nfet, and two VDDR vias overlapping (via.1a). Fix: licons placed on the grid, the bar 0.45 um above the diffusion, VDDR taken to the feedback pfet through the ring's tap, the tap's li carried down to the fb li, and one via joining both VDDR stubs. All five size sets then passed both DRC decks and LVS.
