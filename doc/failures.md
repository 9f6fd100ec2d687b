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

## Low-input ring

**The first ring stops at 50 mV, tt 70 C.** `ring80` at tt with VIN at 50 mV gave 63.3 % at 0 C and no oscillation at 70 C (the period probe found no edge). At 70 C the thermal voltage is 29.6 mV, so a plain inverter's peak gain at 50 mV is near one, and a DC sweep of the first stage gave 1.07 at its switching point. Fix: none in the first ring, whose margin is set for 80 mV. The low-input ring was started from this finding.

**No N/P ratio at the first stage's lengths reaches 70 C.** With L = 0.35 and 2 um kept, every nfet width from 21 to 126 um and pfet widths of 5 to 20 um left the ring stopped at tt 70 C (50 mV), and an nfet past 42 um or a pfet under 15 um stopped it at 0 and 27 C as well. The switching point moves from 39 to 53 % of VIN between 0 and 70 C, and the gain at 70 C never passed 1.07. Fix: longer channels, which raise the gain at the switching point (below).

**A long-channel ring that did not start at ff 70 C.** With nfet 30/3 and pfet 12/6 (feedback devices at the same lengths) the gain at tt 70 C rose to 1.33 and `ring_low` swung 73.9 % at tt 0 C and 43.6 % at tt 70 C, 50 mV. But the ring's period at 200 mV, ff 70 C, was 58 us against about 8 us for the drawn ring, and in `ready_low` at ff_hot RAIL stalled at 0.574 V, under the trip, because the pump could not feed the detector's own current near its trip (see the detector entries). READY never rose within 309 periods. The overlap of CLK and CLKB was 10 % with either ring, so the clock's shape was not the cause. Fix: shorter channels (next entry).

**READY that fell at once at ff 70 C.** With nfet 40/1.75 and pfet 13.5/3.5 the ring ran at 27 us there and READY rose in `ready_low` (35 periods, RAIL 0.611 V), but charging G dropped RAIL to 0.531 V, READY fell, and the ring ran on for the whole 30-period record (`ready_held` = 0). In private runs of the same chain on schematics, READY held with ring periods of 6 (the first ring's stage), 14 and 20.6 us and fell back at 23 and 26 us. Fix: the nfet at L = 1.25, which gives 20.3 us, and then an 18 um pfet in place of 13.5 um, which gives 18.5 us: READY holds at every corner (`ready_low`), and the swing at 50 mV, tt 70 C, falls from 25.8 to 21.7 % (`ring_low`). The speed that the start-up needs at ff 70 C and the gain that 50 mV needs at tt 70 C cannot both be had from the channel lengths, so the 50 mV row misses its aim at 70 C.

**A smaller feedback inverter stopped the ring at tt 70 C.** The feedback inverter's drive slows the ring at 200 mV: with one finger of 2/1.75 and 0.42/3.5 under a 40/1.75 and 13.5/3.5 main inverter the period at ff 70 C fell to 16.8 us, but `ring_low` at 50 mV then stopped at tt 70 C (70.5 % at 0 C), since at 70 C fb must also carry the leakage of its wells. Fix: none kept; the stage keeps three fingers of 6/1.25 and 1.26/3.5.

**Two of ten mismatch samples give no READY at ff 70 C.** A private configuration with 10 mismatch samples of `ready_low` at ff_hot gave READY in 8 samples, and RAIL stalled at about 0.57 V in the other two, with the ring at 18.5, 20.3 and 16.8 us alike. The first chain's `ready` (extracted ring) with 10 samples at ff_hot failed in two samples as well, so the cause is not the ring. It was the clock buffer (see "Pump stalled at 0.59 V under mismatch at ff_hot" under Clock buffer and pump), and after its fix ten samples of the first chain's `ready` at ff_hot all rise. `ready_low` under mismatch was not run again. `ring_low` at 80 mV held in 10 samples each at ss_cold 0 C (69.8 to 75.5 %) and ff_hot 70 C (77.6 to 80.0 %).

## Clock buffer and pump

**Buffer nfets without forward body bias.** With the same sizes on plain bodies, CLK stuck between 0.155 and 0.2 V at ss_cold and its rise took 51 % of the period at tt. Fix: every buffer nfet sits in one isolated p-well on VDDR, which raises its 200 mV current about four times (0.40 against 0.10 nA/um at tt). Buffer block bench with square-wave ring stand-ins.

**First buffer pfet at 0.42/1.** Its rise at ss_cold took half the period, and CLK and CLKB sat at the same level 45 % of the time. Fix: L = 0.42, which leaves the 9 % of overlap that the ring's own stage delay sets between two adjacent nodes.

**Pump pfets of 0.42/0.5 and 0.42/0.35.** At 0.42/0.5 the rail reached only 0.52 V after 150 periods at ss_cold, because the pfets are too weak there. At 0.42/0.35 their leakage cut the open-circuit rail at ff_hot to 0.78 V. A stopped pump at ff_hot with 1.2/0.5 pfets also passed 10 nA from RAIL back into VDDR. Fix: 2.4/1, which gives 1.048 V open-circuit at ff_hot, 2.3 nA of back-leak, and 51 periods to 0.55 V at ss_cold. Pump block bench.

**Pump transient stopped on a time step.** With the combined models' pw2dn the pump's p-well node lost every conductance to rounding. Fix: the kit's own well cards (see the ring entry above).

**Chain stopped at 150 us at 300 mV, ss_cold.** Each pump stage's deep n-well sat on its output, which lags its input by up to VDDR while the pump starts. At 300 mV the first stage's p-well junction came within reach of 0.3 V of forward bias, and ngspice stopped with "Timestep too small" on that diode's internal node. A lone kit pw2dn card ramped past about 0.27 V of forward bias stops the same way (at 0, 27 and 70 C), and only with a perimeter given, so the kit card's sidewall charge is at fault. Fix: each stage's deep n-well sits on its input with the p-well, so that junction is never biased, and the PMOS keep their own n-well on the output. `settle` at ss_cold, 300 mV, now gives 1.286 V, and the 200 mV figures moved by under 1 mV (`settle` at every corner).

**Pump stalled at 0.59 V under mismatch at ff_hot.** Ten fixed-seed samples of `ready` at ff_hot left READY low in two, and `settle` on the same samples gave 0.59 and 0.60 V against 0.90 to 1.00 V for the rest. In the failing samples one buffer stage failed to pull down: b2 sat at 0.16 V while b1 was high, so CLKB stayed above 0.08 V and overlapped CLK for a third of the period. Each small buffer PMOS was a single 0.42/0.35 or 0.42/0.42 device, whose threshold sigma in pfet_01v8_lvt is about 36 mV (0.01389 V um over the square root of its area). Doubling both W and L of those devices fixed ff_hot but moved the skew at ss_cold, where CLK overlapped CLKB 17 % of the period and `settle` at 300 mV stopped at 0.07 V, because the longer pfets carry more current than the short ones. Fix: each small PMOS is now two pairs of the same device in series, which keeps its short-channel current at four times its area. Ten samples of `settle` at ff_hot now give 0.956 to 0.999 V, ten of `ready` at ff_hot all rise (65 to 80 periods), and `settle` at ss_cold gives 1.038 and 1.315 V at 200 and 300 mV (private configuration under build/, `signoff sim` at each corner).

**No READY under 190 mV at ff_hot: the clock's swing.** At 180 mV, ff_hot, the stop-open chain settled at 0.596 V, under the detector's 0.59 to 0.61 V trip there, and `ready` ran out its 330 periods. Three runs of the same chain split the loss: with the detector and stop gate taken off RAIL it settled at 0.800 V, with the buffer replaced by ideal clocks of VDDR's swing at 0.936 V, and with both at 1.001 V. The clock was the cause. CLK's low level sat at 32 mV and its swing at 80.8 % of VDDR, and inside the buffer a1 held 85 mV and a2 122 mV when low. At 180 mV an off pfet_01v8_lvt at ff 70 C leaks 58 nA/um at L = 0.35, while an nfet on its p-well at VDDR gives 2.2 nA/um, so stages ratioed 10 to 30 for the rise at ss_cold lose their low level there. The same pfet gives only 0.57 nA/um when on at ss 0 C, a hundredth of its ff_hot leakage at any length from 0.35 to 4 um, so no ratio serves both ends (private DC sweeps and `benches/buffer_alone.spice` runs, dev decks under build/).
- Attempt 1, longer PMOS (L 0.5 to 0.75) with the output nfet doubled to 256 um: CLK swung 93.5 % at ff_hot, 180 mV, but at ss_cold, 200 mV, a3 rose to only 0.07 V in half a period and CLK swung 2 to 32 %.
- Attempt 2, a taper of fanout about four with every stage's NMOS about a hundred times its PMOS in current at ff 70 C: 93.4 % swing at ff_hot, 180 mV, and edges of 9.9 % of the period at ss_cold, 200 mV, too close to the 10 % budget.
- Attempt 3, kept: the same taper with each stage's PMOS in an n-well on the other chain's node of that stage. That node is low while the PMOS pulls up, which gives it forward body bias, and at VDDR while it is off. Buffer alone: 94.0 % swing and 6.5 % edges at ff_hot, 180 mV; edges of 3.3 % at ss_cold and 2.3 % at tt, 200 mV. The stop-open chain settles at 0.871 V at 180 mV, ff_hot, and `ready` there rises after 68 periods at 180 mV and 88 at 170 mV, but not at 160 mV (0.595 V after 325 periods), with the ring and detector extracted and the rest as schematics. With every block drawn and extracted, the CI run of 303cd1f gives 72 periods at 180 mV, and the floor sweep READY from 170 mV (95 periods). `ready` prints the clock's swing as `clk_swing_pct` (93.6 % at 180 mV, ff_hot).

**The period probe retried an aborted run.** The probe took a transient that had stopped on an error as a short record and lengthened it fourfold, ten times over. Fix: the probe and every main run check that the transient reached its stop time, or met its own stop condition, and the bench ends with an error otherwise (`tests/test_benches.py`).

## Detector, header and stop gate

**Trip at 0.66 V at ss_cold.** The default gmin of 1e-12 S on every junction is larger than the detector's branch currents there. Fix: `gmin=1e-15`. `detector` at ss_cold, 0 C.

**Trip spread of 50 mV over corners.** nfets of 0.42 and 2 um width set against each other carry different narrow-width corner terms. Fix: every nfet that sets the trip is the same 1/7 unit (the corners now agree within 15 mV).

**Trip raised at ff_hot by the pfet mirror.** A 2/8 mirror passes 250 pA at 50 mV of gate drive at ff_hot, so a pA reference sat near zero Vsg. Fix: 0.42/20 mirror devices.

**Hysteresis of 38 mV at ff_hot.** One 0.42/8 switch in the pull-up leaked 35 pA when off. Fix: two 0.42/20 switches in series.

**READY at 0.41 V on a 0.3 s ramp at ss_cold.** The mirror gate followed RAIL through its gate capacitance and starved the pull-up, so the detector tripped early. Fix: a 206 fF MIM from the mirror gate to VSS, after which a fast ramp can only trip late.

**G rose to 27 mV at tt and 58 to 130 mV at ff_hot, 80 mV, during early pumping.** READYB sat at mid-rail while RAIL was low, and at ff_hot the NAND pfet leakage beat its nfets. Fix: skewed output inverters in the detector, NAND pfets of 0.42/8 and nfets of 8/0.35.

**G rose to 34 mV at ff_hot on a 1 us step to 200 mV** with a 227 fF clamp. Fix: 320 fF, with the detector's hysteresis raised to about 100 mV so that the rail drop from charging G at READY (27 to 45 mV) stays under half of it.

**Trip lags the pump's slope (review L1).** The present detector trips at 0.478 to 0.617 V on the slow ramp, but at 0.1 V/ms it reads 0.784 V (tt, 0 C) and 0.703 V (tt, 70 C), and at 25 V/ms it only trips on the 0.8 V hold. In the `ready` chain RAIL is at 0.674 V (tt, 0 C), 0.746 V (tt, 70 C), 0.601 V (ss_cold, 0 C), 0.699 V (ss_cold, 70 C), 0.704 V (ff_hot, 0 C) and 0.746 V (ff_hot, 70 C) when READY rises. Three redesigns were tried on a private block bench (a 20 s ramp and ramps at the pump's slopes, every corner at 0, 27 and 70 C) and none was kept; the fourth (below) was. `detector` and `ready` at every corner.

**Redesign 1: two divider taps and a narrow against a wide nfet.** A stack of eight identical diode nfets, each in its own p-well, sets taps at 1/8 and 2/8 of RAIL. A 1/0.35 eight-device stack on the upper tap pulls against a mirrored 0.42/4 on the lower tap, and the narrow-width threshold term cancels the PTAT ratio (the comparison alone spreads 25 mV over the corners with ideal taps). Three failures showed. The p-well diodes to the deep n-well leak 0.45 pA each at 70 C, which moved the lower tap from 0.125 to 0.139 of RAIL at ss 70 C with 4/16 diodes (8/4 diodes keep it within 0.7 %). Without capacitors the well junctions pulled the taps to 1.7 to 2.3 times their DC ratio at the pump's slope, so READY rose at 0.29 V. With 600 fF MIMs across each leg and trimmed MIMs to VSS the taps held within 5 %, but the trip still came at 0.30 V, because the pfet mirror's gate has to move with the tap-biased reference and its gate capacitance starves at pA. Slow-ramp trips were 0.576 to 0.665 V.

**Redesign 2: one tap against an nfet at zero gate drive.** With the reference's gate on VSS its current does not change with RAIL, so the mirror's gate only follows RAIL. A 4/0.35 reference against four-stacks of 1/2 on a 1/9 tap gave 0.537 to 0.638 V on the slow ramp. At ff_hot the mirror diode sat at 30 mV of source-gate voltage, inside its triode region, so the mirror gave 1.45 times its ratio and the trip rose by about 100 mV (eight stacked 0.42/20 pfets fixed it). The long pfets added 2.7 pF to the mirror's gate, which cannot bias up within a pump-slope ramp at pA, so READY never rose on those ramps.

**Redesign 3: a small mirror and a pull-down enabled by it.** A 0.42/10 mirror and a 0.42/4 cascode on the pull-down whose gate is the mirror node (so that a starved mirror at low RAIL also turns the pull-down off) gave 0.509 to 0.649 V and 79 to 140 mV of hysteresis on the slow ramp, READY under 0.07 of RAIL below the trip, and 3.3 pA (ss_cold), 40 pA (tt) and 1.0 nA (ff_hot) at 0.75 V. At the pump's 200 mV slopes it tripped at 0.62 to 0.80 V, and in `ready` at tt at 0.709 V (0 C) and 0.733 V (70 C). The comparison's current ratio changes by only a factor e for every 0.29 V of RAIL, so at pA the sense node's own capacitance, and above all the first inverter's 8 um2 pfet gate to RAIL, hold the decision back by 0.1 to 0.2 V. A 0.42/1 first pfet brought tt to 0.579 V at 0.12 V/ms but lifted READY to 0.9 of RAIL before the trip at ff_hot. A mirror small enough to bias up in time matches to only about 3 mV per device, which is about 36 mV of trip for one sigma.

**Redesign 4, kept: a compensated 1/8 divider against a leakage reference.** Eight 1/8 diode nfets, each in its own p-well, set the taps; 300 fF MIMs across every leg and trimmed MIMs to VSS (70 fF on tap 1 down to 6 fF on tap 5) hold each tap at k/8 of RAIL at any slope, against the p-well junctions' pull toward RAIL. A 2/4 sink on tap 3 pulls against four pfet-mirror copies of the leakage of nine 4/0.5 nfets at zero gate drive; three copies are switched off once READY is high (ln 4 of hysteresis). The sink's short-channel threshold share brings the trip's drift to 1.5 mV/K. A 20 fF MIM from RAIL to the sense node keeps that node on RAIL while READY is low. The kept version's figures are in the README, with their runs. Two misses stay: at 25 V/ms the nine references cannot bias the mirror's gate up in time, and READY rises only at 0.77 to 0.80 V (`detector_trip_rise_fast`, ff_hot); in `ready` at 300 mV, ff_hot, RAIL is at 0.745 V at READY (`detector_trip_rise_chain_300mv`). Both stay on the pending list with these figures; a faster reference costs the ss_cold rail budget of 10 pA. `detector` and `ready` at every corner.

**30 samples at tt 0 C held the window's floor by a hair.** The first whole sign-off run with redesign 4 put the least of 30 samples at 0.4498 V (sample 19), where `signoff sim` had read 0.4507 V; the sample sits where the mean less two sigma is expected, so the row was not robust either way. At the top the chain's RAIL at READY was 0.638 V (tt, 70 C). Fix: a tenth reference of 3/0.5 lifts the trip by about 7 mV, which leaves 0.456 V for the least sample and 0.641 V at the top. A half-size tenth (2/0.5) gave 0.454 and 0.641 V. `detector` and `ready` at tt and ff_hot, `signoff sim`.

**A pump-slope trip read from interpolation.** `detector` let the step grow to 20 ms for its slow ramp, and the 8 ms pump-slope ramp was crossed in a few steps: one step from 0.29 to 0.49 V of RAIL put the trip of two mismatch samples at 0.386 and 0.391 V (tt, 0 C), by interpolation. Fix: zero-volt pulse trains in series with the ramp sources put a breakpoint at every 10 mV of each ramp. The same samples then read 0.551 to 0.583 V. `detector` at tt with mismatch.

**A pump-slope source that the detector pulled down.** The 0.1 V/ms ramp came through 20 Mohm. At ff_hot, 70 C, the detector's own current near its trip (tens of nA through the inverters after the comparison) held RAIL at 0.56 V, the detector chattered there, and READY never counted as high, so the row had no value. A pump that ramps this slowly is not one of the ff_hot corner's, whose pump delivers far more. Fix: 1 Mohm, which keeps the rail's lag at 0.5 mV. `detector` at ff_hot: 0.583 V at 70 C.

**READY high at a sagging rail with no main converter (review L2).** In `hiccup` (200 mV step, 5 pF, two READY cycles) READY still counts as high at 0.250 V of RAIL at tt and falls only there. At ss_cold it falls at 0.321 V but counts as high again under 0.30 V while the restarted ring pumps. ff_hot falls at 0.325 V and stays low under 0.30 V. The cause is the same lag on a falling rail. The dip from charging G is 41 to 49 mV at the three corners. `hiccup` at tt, ss_cold and ff_hot. Fixed by redesign 4: READY falls at 0.313 V (ss_cold), 0.369 V (tt) and 0.431 V (ff_hot) and never counts as high under 0.30 V of RAIL (with the tenth reference).

**RAIL at 0.739 V when READY rises at 300 mV, tt, 70 C.** No row runs the 300 mV start-up at 0 and 70 C, but the datasheet's run of `ready` at tt, 300 mV (`signoff sim signoff/ticstart.toml ready --corner tt --samples 0 --at vdd=0.3`, which also runs the 0 and 70 C of `detector_trip_rise_chain`) put RAIL at 0.633 V (0 C), 0.640 V (27 C) and 0.739 V (70 C) when READY rose. The 70 C case is above the 0.65 V of the trip window. The cause is that of `detector_trip_rise_chain_300mv` at ff_hot: at 300 mV the pump raises RAIL faster than the detector's reference can bias the mirror up. Now the row `detector_trip_rise_chain_300mv` runs 0 and 70 C; with the detector of attempt 7, RAIL at READY is 0.631 V at tt, 70 C (`ready` at tt, schematic).

**Header drop of 11.7 mV at 80 mV** with W = 10 and 2 nA. Fix: W = 50 (2.1 mV).

**Header drop of 6.4 % of VIN at ss 0 C, 80 mV.** The load there is the clock buffer's leakage (31 of 36 pA, mostly its L = 0.35 pfets), and the 50/0.35 header passes only about 7 pA for each mV of drop at ss 0 C. With a 150 um header in a private run the ring's swing at ss_cold 0 C rose from 65 to 75 %, so the drop cost about 10 % of swing. `ring80` at ss_cold, 0 C.

**A 140 um header coupled the VIN step onto G.** With its well on VIN, 140/0.35 dropped 2.8 % at ss 0 C, but in `ready` G rose to 49 mV at tt and 60 mV at ff_hot (21 and 28 mV before), over the stop gate's 30 mV budget, because the gate-to-well charge ties G to VIN. A clamp to match would have taken G past 0.6 pF. Fix: the header's n-well sits on VSS and the pfet is 90/0.35 in two fingers. The forward well bias doubles its on-current at 80 mV, ss 0 C, and the gate-to-well charge now lands on VSS. It drops 2.3 % at ss_cold 0 C and 2.8 % at 70 C. G peaks at 2.5 to 23 mV in `ready` (tt, ss_cold, ff_hot), and the idle input current at ff_hot, 300 mV, is 2.2 nA, mostly the source junction into the well.

**Fast trips 0.70 to 0.77 V at 70 C and at ff, 0 C.** On the fast ramps (twice each corner's 300 mV start-up slope) three things held READY back. The zero-drive references could not pull the mirror gate down as fast as RAIL rose, the three 0.42/8 hysteresis switches hung about 80 fF of gate on sense, and the sink's gate pulled tap 3 about 5 % under 3/8. Fix: a MIM from the mirror gate to RAIL, the switches moved to the sources of the mirror copies, tap 3's trim cut (then set on the extraction), and a 0.42/4 second-stage gate in place of the 1/4 and the 20 fF from sense to RAIL. On the drawn detector the fast trips are 0.543 to 0.647 V, except at ff_hot, 70 C (0.710 V at 25.6 V/ms), in `signoff run signoff/detector.toml`.

**READY early on the 0.1 V/ms ramp at tt, 0 C, with the mirror gate held.** At 0 C the references are too weak to move the mirror gate even at 0.1 V/ms, so a gate held to RAIL keeps the mirror weaker than at DC and the detector trips early: 0.444 V with 100 fF and the switches still on sense in a private bench of the schematic. Fix: the switches off sense; on the drawn detector 100 fF then gives 0.459 V (`detector` at tt), and 60 fF 0.463 V at the cost of the fast trip at tt, 70 C (0.659 V against 0.642 V).

**RAIL at READY 0.663 V in the 200 mV chain at ff_hot, 70 C.** The first revision (100 fF hold, switches still on sense) moved this locked row above the window, 21 mV later than the detector before it. `signoff sim signoff/ticstart.toml ready --corner ff_hot --samples 0`. Fix: the switches off sense (0.624 V in the same run with 60 fF on the schematic).

**READY at 0.98 of RAIL below the trip at ff_hot, 70 C.** READY's inverter had a 0.42/1 pfet against a 0.42/4 nfet, and with READYB at only 0.1 V the pfet's leakage won. Fix: a 1/0.5 nfet and a 0.42/4 pfet, and a MIM from x to VSS so that x does not ride RAIL into READYB's threshold. Largest READY/RAIL below 0.42 V of RAIL 0.31 (`ready`, ff_hot, 70 C).

**Mirror-free detectors tripped at 0.23 V or lagged by 0.3 V.** Two designs with a zero-drive pull-up on sense in its own p-well (doc/attempts, attempts 5 and 6): with 0.5 um pull-ups, drain-induced barrier lowering let sense droop from 0.44 V of RAIL, and the second stage read the droop as a trip; with 4 um pull-ups, the pull-ups' own drains and well put about 2 fF on sense for each 0.2 pA at ss, 0 C, so sense could not fall at 0.1 V/ms. Not kept.

## Whole chain

**The park bench ran past signoff's 30 min time-out at tt and ss_cold.** Its latch switched on hard at 0.35 V of RAIL, and the time step collapsed at the crossing: 16 periods of the 200 mV ring took 14 s, 20 periods did not finish in 400 s. Fix: the latch's current turns on over a few mV around 0.35 V (a tanh of 2 mV). `park` then took 31 s (tt), 40 s (ss_cold) and 29 s (ff_hot) of wall time.

**A floating latch node in the park bench.** The operating point of `park` converged only by ngspice's transient fallback at tt, ss_cold and ff_hot ("Transient op finished" in each run's log, which signoff reports as a note). The log named the node: "singular matrix: check node park", through gmin and source stepping. The latch node `park` has only its capacitor and a behavioural current source that is zero, with zero slope, while RAIL is at 0 V, so at DC nothing holds it. Fix: `.ic v(park)=0` in the deck, which holds the latch open during the operating point. The operating point now converges at once, and `iin_park_na` reads 4.7672 nA at tt (4.7675 before), 0.27571 nA at ss_cold (0.27707) and 354.14 nA at ff_hot (unchanged), one `signoff sim signoff/ticstart.toml park --corner CORNER --samples 0` each. `ready` and `quiet` at tt show no such fallback.

**A clean run read as aborted.** `settle` at ff with high R and C, 200 mV, ended with "the transient stopped at 0.00233038 s of 0.00233038 s": the last point fell a few ppm short of the stop time, outside the 1 ppm that `run_check` allowed. Fix: 0.01 % in `run_check` and in the period probe. `make crossings`.

**The ring ran on for more than 30 periods after READY at tt.** A 200 pF store on VDDR, sized for a 2 pC clock edge, kept the ring and the pump running from its charge after the header opened. The buffer's real edge charge is about 0.4 pC. Fix: a 20 pF store, after which the ring stops within one to three periods of READY at every corner and `ready_holds` is met. `ready` at tt.

**READY does not hold at 190 mV, ff_hot, 70 C.** Stepping VIN down in `ready` for the datasheet's lowest input for READY (`signoff sim datasheet/datasheet.toml ready --corner ff_hot --samples 0 --at vdd=0.19 --at temp=70`), READY rose after 102 periods at 0.598 V of RAIL, fell again 2.4 periods later, and the ring kept running (`ready_held` = 0). At 180 mV READY never rose within the record, and under 170 mV the pump at ff_hot lifts RAIL by only tens of mV. No row asks for a start-up under 200 mV, where READY rises and holds at every corner. After the clock buffer's fix READY rises at 190 mV after 92 periods and holds (`make sheet-runs`, `floor_ff_hot`), and 180 mV still gives no READY, so the margin on the 200 mV start-up at ff_hot stays at about 10 mV of VIN.

## Layout

**Every fb port shorted to the substrate.** The first extraction of the drawn ring (`signoff extract signoff/sbi_ring.toml sbi_ring`) joined all eleven well nets to VSS. The li from the p-well tap ran to the second column of the feedback nfet, which the layout script names a source, so it crossed onto the VSS column beside the substrate tap. Fix: the feedback nfet's columns swap roles, with its drain facing the p-well tap. LVS then matched.

**mcon not covered by li (KLayout ct.4).** 33 contacts of the main pfet sat 0.2 um above the edge of the diffusion, where the li of a licon column, which stopped 0.08 um past its first licon, did not reach. Fix: the li of every licon column spans at least the whole diffusion or tap. `signoff run signoff/sbi_ring.toml --only drc,lvs,pex`.

**Other device sizes broke the drawing.** The script reads W and L from `circuits/sbi_stage.spice`, so we drew the ring with four other size sets (main nfet 4 to 20 um, main pfet 3/4 to 12/3, feedback pfet L of 0.5 to 4) and ran DRC and LVS on each. They showed licons spaced 0.165 um where the column's first licon was off the 5 nm grid (licon.2), the pfet source bar 0.135 um from the drain columns with three fingers (li.3), the feedback pfet's gate contact merged with its source contact at L = 0.5 (osc, oscb and VDDR shorted), the fb li missing the p-well tap under a 3 um feedback nfet, and two VDDR vias overlapping (via.1a). Fix: licons placed on the grid, the bar 0.45 um above the diffusion, VDDR taken to the feedback pfet through the ring's tap, the tap's li carried down to the fb li, and one via joining both VDDR stubs. All five size sets then passed both DRC decks and LVS.

**A stale layout picture.** `doc/sbi_ring.png` still showed the first-cut ring (a pitch of about 12.5 um, 135 um long) after the ring had been redrawn at 17.6 um (190.5 by 21.3 um), because only the well-diode cell was compared with the script, and the picture changes only when `make picture` is run. matplotlib also wrote its version into the file and cropped the figure to its text, so two drawings could not be compared byte for byte. Fix: the script draws at a fixed size and DPI with matplotlib's built-in settings and no version in the file, the picture was drawn again, and `make layout-check` (`tools/layout_check.py`, run by `make test`) now draws every block of the Makefile's `DRAWN` list afresh and fails when its committed picture or well cell is missing or differs by a byte. `tests/test_layout_check.py` shows that one changed pixel, one changed well number or a missing file fails it.

**Detector: loads beyond the reach of a substrate tap (LU.2).** The first drawing of the detector put substrate taps only at the two ends of its nfet row, and Magic found three drains of the x loads more than 15 um from a p-tap. Fix: a substrate tap between the loads and the references. `signoff run signoff/detector.toml --only drc,lvs,pex`.

**Detector: LVS refused the schematic's estimates.** The schematic still carried `cplate1` to `cplate7` (4.35 fF, the legs' bottom plates) and six 1 fF wire loads, which no layout can draw, so LVS failed on ideal elements. Fix: they were removed, since Magic now gives both. The next leg's bottom plate puts 4.2 to 5.3 fF from each tap to VSS. Same run.

**Detector: READY at 0.53 V at ff_hot, 0 C, from the wire load on sense.** The first drawing ran the comparator's nets on seven met2 tracks about 90 um long. Sense got 9.0 fF to VSS and 6.9 fF to x, where the schematic had estimated 1 fF. On the 4 V/ms ramp sense then stayed near half of RAIL, so x rose with RAIL and crossed READYB's threshold, and READY rose at 0.530 V. The schematic gave 0.634 V. In `detector` at tt the 0.1 V/ms trip read 0.435 V at 0 C. With the wire capacitance of sense taken out, the same extracted netlist kept sense within 35 mV of RAIL up to 0.45 V. Fix: the mirror row was redrawn with upright pfets and the sink placed beside it, so sense has one short track of its own. Sense now has 1.8 fF to VSS, 2.8 fF to x and 2.8 fF to RAIL, and the trip at ff_hot, 0 C, is 0.639 V. `detector_alone` at every corner (`signoff sim signoff/detector.toml detector_alone`), and `signoff sim signoff/ticstart.toml detector --corner tt --samples 0`.

**Detector: trip at tt, 70 C, over 0.65 V from bias's load to VSS.** After the redraw the bias track ran under the mirror row over the substrate, and bias had 12.3 fF to VSS. Each fF there lifted the 10.9 V/ms trip at tt, 70 C by 2.2 mV, and it read 0.670 V. Fix: bias runs over the mirror row's n-well at the height of the references' drains, and the hold capacitor sits in the same deep n-well, so most of what bias has to the wells follows RAIL. Bias now has 7.5 fF to VSS and the trip is 0.645 V. `detector_alone` at tt, 70 C.

**Detector: trim 3 under the smallest MIM.** With the redrawn mirror row, tap 3 carried 3.5 fF more to VSS than the other taps, because its tongue ran down to a track under the comparator. The trims' solution then asked for a 0.79 um trim on tap 3, under the 1 um that capm allows. Fix: the tongue of tap 3 goes straight across to the sink's gate contact, and trim 3 is the smallest MIM (1 by 1 um). Every tap is then within 0.3 % of k/8 at 0.55 V of RAIL on the 25.6 V/ms ramp. `detector_alone` at ff_hot, 70 C.

**Detector: poly.2 between the inverter pfets.** The gate contact of each upright pfet sat 0.07 um from the gate end of its neighbour. Fix: 0.35 um more between them. `signoff run signoff/detector.toml --only drc,lvs,pex`.

**Detector: RAIL shorted to READY and READYB.** The drain of a 0.42 um pfet comes down over its own source, where the tap strip's contact to the rail track also sat, so both shared one met1 column. Fix: only the sources of the wide pfets reach the rail track, and the narrow ones join the strip in li. Same run.

**Detector: x shorted to RAIL.** The met4 top plate of the x capacitor overlapped the met4 bridge that takes the hold capacitor's top plate to the right dummy's tongue. Fix: the x capacitor moved up by 0.9 um. Same run.

**Well cards with no area.** The first well cell gave the deep n-well and n-well cards `area=0`, since Magic's 120 aF/um2 is more than their junctions' area term. A lone card with no area passes no current at all in ngspice, because the card divides its 900 ohm series resistance by the area, so those wells' sidewalls would have been lost. Fix: those cards keep 1 um2. A lone-card transient at ff_hot.

**Pump: met4.5a on the straps between MIM units.** The first drawing joined the top plates of a capacitor's four units by 2 um met4 straps across the 0.9 um gaps. Magic takes the part of such a strap within 0.4 um of each unit as a feature of its own, and the two parts in one gap were 0.1 um apart, so it reported 64 errors. Fix: 3.2 um straps, which Magic counts as part of the large metal4. `signoff run signoff/pump.toml --only drc`.

**Pump: the ff_hot bench stopped on a timestep too small.** `pump_alone` on the extracted pump stopped at ff_hot after 1.61 ms (204 periods) with trouble at the branch of the ideal CLKB source, while tt and ss_cold ran. Any small change of tolerances let it through, with rails within 0.5 mV of each other. Fix: Gear integration in the bench, which gives 1.1351 V at ff_hot. `signoff run signoff/pump.toml --only spec`.

## Averaged model

**Ring fit 217 % off at ff_hot.** The model bench sizes each ring level's first probe window from the 200 mV period, and at 300 mV, ff_hot, that window (9.9 us) ended before the 10 us input step. Both ring nodes then sat at a few aV, where rounding crosses half of VDDR, so the probe took the noise as four edges and the level read 0.45 us instead of 1.95 us. The ring fit bent to follow it, and the model's rail missed the transistors' by 11.1 %. Fix: each level's first window starts 20 us after zero, and the level counts only edges at which VDDR is above half the input level. `model` at ff_hot: 1.3 % worst ring fit, 0.7 % rail error.

**Negative supply current at ss_cold.** On the rail-load ramp (detector and stop gate, 0.1 V/s) the ramp source's current read about -5 pA from the detector's trip upward at ss_cold, 0 C. The current alternated between 13 and -2.5 pA from one time step to the next, the trapezoidal rule's ringing on a node that a voltage source holds directly, and every other sample is negative. Fix: the ramp deck integrates with Gear's method and reads the current across a 1 Mohm source resistance. The current is then smooth, 5.4 pA at 0.75 V, in line with the 5.7 pA of the detector bench's hold.

**Rail-load fit stuck at 70 % error.** A least-squares fit on the log of the current, with the logs of the amplitudes as unknowns, settled at amplitudes of 1e-21 A, where its gradient vanishes. Fix: the three amplitudes enter linearly, so a non-negative least-squares solve gives them for each pair of voltage scales on a grid, and only the two scales are refined. Errors count against the larger of the current and 0.3 of its median, since the rail passes the smallest currents quickly. Worst error from 0.65 V up: 9 % (tt), 12 % (ss_cold) and 4 % (ff_hot).

**A rail-load term missing from the Verilog-A source.** The fit's linear term `g_load` was in the Python formula only. The compiled-model test (`tests/test_model_fit.py`), which solves the model's settled rail in Python and compares it with ngspice, read 13 mV apart. Fix: the term is in the source. In the bench runs before the fix the fitted term was zero, so no figure moved.

**Pump fit refused a pump with a stage on the wrong clock phase.** In a copy of the pump with the third stage's second flying capacitor on CLK, the open rail was higher at half the clock than at the full clock (0.862 against 0.768 V at ss_cold, 0.880 against 0.857 V at tt), because the weakened stage's switches no longer finish their transfer in half a period. With i_leak held at zero or above, the three pump points could not all be met, and the bench stopped with "the pump fit did not converge" (1.3 % worst error at tt, 5.4 % at ss_cold), so such a pump gave no model figures at all. Fix: i_leak may be negative, where its term interpolates between the two clocks instead of standing for a leakage, and the three points are met exactly again. The model's settled rail with that copy then read 0.752 V (tt), 0.647 V (ss_cold) and 0.651 V (ff_hot), against 1.098, 1.053 and 0.968 V for the pump as drawn (`model` at each corner, `signoff sim`).

**The model ran a third ahead of the chain on the way up.** The model met its settled-rail row, but on 5 pF it reached every level from 0.30 to 0.75 V early, by up to 34.8 % at tt, 13.6 % at ss_cold and 39.8 % at ff_hot, and by 31.2, 7.2 and 34.7 % on a 50 pF store (`model` at each corner on commit 6ca57d1, the first with the rise figures). Its pump was one Thevenin source with a constant resistance, fitted at a small drop, and one capacitance on RAIL from the open rail's time constant on 0.5 pF. A run with RAIL held at 0.3 V showed the pump passing 1.64 nA at tt, where that source gave 2.47 nA, because each stage's switches pass less per volt at a large drop. On 5 pF the flying capacitors also take up a charge comparable to the rail's before RAIL gets far, which one capacitance on RAIL cannot follow. Fix: a ladder of five stages in the model, each with a resistance that grows with its drop (k_drop, from the held run), four inner nodes with the flying capacitors' charge (c_inner and c_pump, fitted to the loaded pump run's rise on 5 pF) and the rail loads' capacitance (c_load, from a 100 V/s ramp). `make record` on c56227e: 4.5, 3.9 and 6.9 % on 5 pF, 1.6, 2.6 and 3.1 % on 50 pF.

**RAIL below zero before the input step.** The model sat at -52 mV (tt), -9 mV (ss_cold) and -42 mV (ff_hot) from its operating point at VIN = 0 (`model` at each corner on commit 616d845). The switch-leakage term N i_leak / (f Cfly) stayed in the open-circuit voltage at zero input, where the ring's frequency is nearly zero, so the pump sank i_leak / k_rout from RAIL. Fix: the leakage goes as 1 - exp(-VIN / VT), like an off switch's, and vanishes with VIN. The bench holds VIN at 0 and fails if RAIL moves by more than 1 mV; it reads 0 mV at every corner (`make record` on c56227e).

**Ladder fit ahead of the pump's rise at ff_hot.** The first fit of the ladder left the model 5.8 % early at 0.40 V on 5 pF at ff_hot, before the detector's trip. The bench clock of the pump runs started 9 us after the input step, and at ff_hot the pump, its switches still, had lifted RAIL to 34 mV by then, while the ladder starts from 0 V. The fit then leaned ahead to catch the early lift. Fix: the bench clock starts as the step ends, as the chain's ring does. A private rerun of the loaded pump run at ff_hot with the ladder refitted in Python gave at most 2.8 % early below the trip, and `make record` on c56227e gives at most 2.7 % there.

**A pump fault voided every model row.** With the planted `pump_clock_phase` fault, the chain's rail settles near 0.58 V at ff_hot and never reaches 0.6 V, so the rise figure could not be taken and the bench exited with an error. Then `model_settle_200mv` read "not measured" instead of missing on its own figure (`signoff sim signoff/ticstart.toml model --corner ff_hot` on a patched copy). Fix: a rail that never reaches a level leaves only that rise figure unprinted. The same run then printed `rail_model_settled_v` = 0.643 V, which misses the row, and the two rise rows fail as not measured.

**The pump fault's model run ended in an error at tt and ss_cold.** In the CI run of commit 90e89ad the fault check `pump_clock_phase_model` failed, because two of the three model runs with the planted fault gave no value. At tt the 50 pF store's run stopped at the end of its fourth segment of 50 periods, whose time ngspice's stop condition read through a six-digit substitution, so the last point fell a hair short of the unrounded segment end, the loop took the run as finished, and `run_check` called it aborted. At ss_cold the faulted pump drove the pump fit's `k_drop` to its bound of -0.7, which the compiled model refused as out of its closed range, and before that the fit's 3.55 % error raised an exception. Fix: the segment end is compared within one time step; `k_drop`'s range in the model is (-1, inf), and the pump fit's worst error is printed and judged by the row `model_fit_pump` (at most 1 %) instead of stopping the bench. On a patched copy the model at ss_cold then gives a settled rail of 0.602 V, under the row's 0.75 V, and at tt the store run ends at its stall (the model bench on patched copies: `signoff sim signoff/ticstart.toml model --corner ss_cold --samples 0`, and the fault run of `signoff run --only faults` at tt).
