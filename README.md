# ticstart

ticstart is a cold-start IP on SKY130 for a body-heat sensor chip. A ring of gain-enhanced self-bias inverters runs from a thermoelectric generator (TEG) at 80 mV. From 200 mV an inverter buffer clocks a five-stage cross-coupled charge pump, which lifts the start-up rail RAIL past a MOS-only detector. The detector flags READY, and READY (or EN low) turns off the header that feeds the ring, so that the chip's main boost converter can take over.

The technique is in the ring stage. In each stage a small feedback inverter drives the wells of the main inverter, whose nfet sits in an isolated p-well over deep n-well and whose pfet sits in its own n-well. The stage's threshold difference therefore swings with its output, which lifts the subthreshold gain above a plain inverter's by the factor (1 - 0.5 d(dVth)/dVin) of equation (2) in "A 42-mV Startup Ring Oscillator Using Self-Bias Inverters for Extremely Low Voltage Energy Harvesting" (Section 2). At 80 mV and tt the stage's gain at its switching point is 150 against 2.4 for the same stage with plain wells (first-cut stage, `doc/device_tables.md`), and at the ss and ff corners the wells pull the switching point back toward the middle.

Every block is SKY130 transistors (nfet_01v8_lvt and pfet_01v8_lvt, L of 0.35 um or more), kit MIM capacitors and the kit's well diodes. There is no synthesised logic.

## Block diagram

```
 TEG 10 ohm       VIN                 VDDR (gated, 1 pF store)
 ---/\/\/---+-------[ header ]---+-----------------+-------------------+
            |           | G      |                 |                   |
            |     [ stop_gate ]  [ sbi_ring ]-OSC->[ clock_buffer ]    |
            |      | EN  | READYB     11 stages    | CLK   | CLKB     |
            |      |     |                          v       v          |
           VSS     |     +--[ detector ]<--+    [ pump, 5 stages ]     |
                   |            | READY    |            | out
                  EN           READY      RAIL <--------+---- 5 pF, main converter
```

| Port | Direction | Function |
|---|---|---|
| VIN | in | TEG output, 80 to 300 mV through the TEG's own 10 ohm. Feeds the header and the gate of the stop gate's hold device |
| RAIL | out | Start-up rail, 5 pF, held at 0.8 V by the main converter once it runs |
| READY | out | High once RAIL has passed the rising trip. Counts as high only above both 0.225 V and RAIL/2 |
| EN | in | High enables start-up. Tie it to RAIL for an autonomous start, pull it low to park |
| VSS | | Ground and substrate |

| Cell | File | Contents |
|---|---|---|
| `sbi_stage` | `circuits/sbi_stage.spice` | Main inverter 42/0.35 and 15/2, feedback inverter 6/0.35 and 1.26/2 on both wells, each device in three fingers; port `fb` is the well net |
| `sbi_ring` | `circuits/sbi_ring.spice`, `layout/sbi_ring.py` | Eleven stages; OSC and OSCB are adjacent nodes, `fb1` to `fb11` the stages' well nets. Drawn: one pitch of 17.6 um, each stage in its own deep n-well with an n-well ring, the main pfet in its own n-well, a tap in every well, the return wire past every stage (`doc/sbi_ring.png`) |
| `sbi_ring_wells` | `circuits/sbi_ring_wells.spice` | The ring's well diodes from the drawn areas and perimeters, written by `layout/sbi_ring.py` |
| `clock_buffer` | `circuits/clock_buffer.spice`, `layout/clock_buffer.py` | Two chains of four inverters at a fanout of about four, nfets in one p-well on VDDR for forward body bias, each stage's PMOS in an n-well on the other chain's node of the same stage, so that it has forward body bias only while it pulls up. The stage nodes are ports for the well diodes. Drawn: the CLK and CLKB chains as mirror images over one isolated p-well, the eight PMOS n-wells above the deep n-well, each pair of stage nodes routed between VDDR shields (`doc/clock_buffer.png`) |
| `clock_buffer_wells` | `circuits/clock_buffer_wells.spice` | The buffer's well diodes from the drawn areas and perimeters, written by `layout/clock_buffer.py` |
| `pump_stage`, `pump` | `circuits/pump_stage.spice`, `circuits/pump.spice`, `layout/pump.py` | Cross-coupled doubler whose 2 pF flying capacitors are four MIM units each; five stages, with the inner nodes `n1` to `n4` as ports for the well diodes. Drawn: the five stages at one pitch of 33.1 um, the CLK capacitors in a row above the switches and the CLKB ones below, each stage's p-well and deep n-well on its input and its PMOS n-well on its output (`doc/pump.png`) |
| `pump_wells` | `circuits/pump_wells.spice` | The pump's well diodes from the drawn areas and perimeters, written by `layout/pump.py` |
| `detector` | `circuits/detector.spice`, `layout/detector.py` | Eight 1/8 diode nfets, each in its own p-well, with 300 fF across every leg, set taps at k/8 of RAIL at any slope; a 2/4 sink on the 3/8 tap pulls against four mirrored copies of the leakage of ten zero-drive nfets, three of them switched off at their sources once READY is high, and 100 fF hold the mirror gate to RAIL on fast ramps. `tap1` to `tap7` are ports for the well diodes. Drawn: the eight units at one pitch of 14.35 um in one deep n-well, the legs in a row of MIM units with a dummy at each end and the trims above them, the mirror row with the hysteresis copies on both sides of the sensing one (`doc/detector.png`) |
| `detector_wells` | `circuits/detector_wells.spice` | The detector's well diodes from the drawn areas and perimeters, less the area capacitance that Magic already extracts, written by `layout/detector.py` |
| `header` | `circuits/header.spice`, `layout/header.py` | pfet 90/0.35 in two fingers from VIN to VDDR, its n-well on VSS, and a 1 pF store on VDDR. Drawn: the two fingers in one n-well beside the store's MIM unit (`doc/header.png`) |
| `stop_gate` | `circuits/stop_gate.spice`, `layout/stop_gate.py` | NAND of READYB and EN from RAIL, a VIN-gated hold on G and a 320 fF clamp beside G (`doc/stop_gate.png`) |
| `stop_gate_wells` | `circuits/stop_gate_wells.spice` | The stop gate's n-well diode on RAIL from the drawn area, written by `layout/stop_gate.py` |
| `ticstart` | `circuits/ticstart.spice` | Top level |
| `sbi_stage_low` | `circuits/sbi_stage_low.spice` | Low-input stage: main inverter 40/1.25 in four fingers and 18/3.5 in three, feedback inverter 6/1.25 and 1.26/3.5 in three each, with its well diodes and wires estimated for a 17 um stage |
| `sbi_ring_low` | `circuits/sbi_ring_low.spice` | Eleven low-input stages with estimated wire loads; OSC and OSCB are adjacent nodes as in `sbi_ring`. Not drawn |
| `ticstart_low` | `circuits/ticstart_low.spice` | Top level with `sbi_ring_low` in place of the drawn ring, and the same drawn buffer, pump, detector, header and stop gate |

The ring is a kHz oscillator. nfet_01v8_lvt gives only about 0.1 nA per um at 200 mV at any length (see `doc/device_tables.md`), so the extracted ring runs at about 9.2 kHz at tt, 0.61 kHz at ss 0 C and 119 kHz at ff 70 C at 200 mV (period probe of `ready` at each corner, CI run of 303cd1f). Every load on RAIL is therefore kept at a few pA at ss 0 C, where the pump's output resistance is about 10 Gohm. `doc/datasheet.md` is the datasheet: pins, operating conditions, every row's figure and margin at each corner, the lowest input for READY, input power, area, the error budget and plots. `doc/design_review.rst` has the reviews of the plan and of the chain and what each finding became, `doc/failures.md` the design failures met on the way, and `doc/crossings.md` the benches run at the crossings of the ranges.

**EN.** EN low parks the chain only while RAIL is held at 0.45 V or more, as the main converter holds it once it runs: then the header stays off and VIN draws 2.24 nA at ff_hot, 300 mV (`quiet_current_disabled`), mostly the header's source junction into its well. Below that, with no rail held, EN low does not park the chain: the stopped pump leaks RAIL back into VDDR, the stop gate can lift G only to RAIL, the header conducts again and the chain hiccups. The `park` bench prints that current (EN pulled low through 10 kohm at 0.35 V of RAIL, no main converter, VIN current 50 ring periods later): 0.31 nA at ss_cold, 4.9 nA at tt and 252 nA at ff_hot (`park_current` in the table below, CI run of 303cd1f), where RAIL has fallen to 0.29 to 0.32 V. No limit of the specification covers it, and it is printed as a stretch row.

## Results

The figures below come from one `signoff run signoff/ticstart.toml`, the one inside `.ci/run` on a clean clone of commit 303cd1f (the commits after it change only this README, the datasheet, the crossings page, the plots and the results table's naming of the netlists), and the table was printed from its `values.csv` by `python3 tools/results_table.py`. Every block of the first chain is drawn, and every bench that holds it simulates it extracted by Magic with capacitance, with the kit's well diodes from the drawn areas beside it (`circuits/BLOCK_wells.spice`). The low-input chain keeps its ring as a schematic with estimated well diodes and wire loads. The last column says which, and names the averaged model where a row judges it. Corners are tt (27 C), ss_cold (ss, 0 C, high R and C) and ff_hot (ff, 70 C, low R and C); rows that name 0 and 70 C run both at each corner's process, and the mismatch rows draw 30 fixed-seed samples at the corner and temperature that they name.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Swing of the stage that drives the buffer, VIN = 80 mV, 0 and 70 C (`ring_swing_80mv`) | ≥ 60 % | 95.36 at 0 C, 87.2 at 70 C | 75.83 at 0 C, 80.23 at 70 C | 93.74 at 0 C, 71.06 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Swing of the stage that drives the buffer, VIN = 80 mV, mismatch at typical (`ring_swing_80mv_mismatch`) | ≥ 60 % | 85.16 to 95.64 (60 samples) |  |  | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Lowest VIN at which the extracted ring keeps oscillating, typical, 27 C (`ring_vin_min`, stretch) | ≤ 60 mV | 55 |  |  | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Settled rail, VIN = 200 mV, detector and 5 pF on the rail, ring kept running (`pump_settle_200mv`) | ≥ 0.75 V | 1.121 | 1.081 | 1.032 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY rises after a 200 mV input step, typical (`startup_typical`) | ≥ 1 | 1 |  |  | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY rises after a 200 mV input step (`startup_corners`) | ≥ 1 | 1 | 1 | 1 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Time from the 200 mV input step to READY, in oscillator periods, 5 pF on the rail (`ready_within_300_periods`) | ≤ 300 | 36 | 48 | 50 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY rises while VIN ramps slowly from 0 to 200 mV (`startup_slow_ramp`) | ≥ 1 | 1 | 1 | 1 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Running input power from the input step to READY, VIN = 200 mV (`input_power_200mv`) | ≤ 10 uW | 0.00519 |  |  | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Rising trip of the rail detector, untrimmed, 0 and 70 C (`detector_trip_rise`) | ≥ 0.45 and ≤ 0.65 V | 0.4809 at 0 C, 0.59 at 70 C | 0.476 at 0 C, 0.5767 at 70 C | 0.482 at 0 C, 0.594 at 70 C | extracted detector |
| Rail at which READY rises in the 200 mV start-up, 5 pF on the rail, untrimmed, 0 and 70 C (`detector_trip_rise_chain`) | ≥ 0.45 and ≤ 0.65 V | 0.4954 at 0 C, 0.6118 at 70 C | 0.4978 at 0 C, 0.5941 at 70 C | 0.5216 at 0 C, 0.6204 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Detector hysteresis, untrimmed, 0 and 70 C (`detector_hysteresis`) | ≥ 30 mV | 106.6 at 0 C, 133.2 at 70 C | 111.4 at 0 C, 143.2 at 70 C | 89.45 at 0 C, 103.1 at 70 C | extracted detector |
| Rising trip of the rail detector, mismatch at typical (`detector_trip_rise_mismatch`) | ≥ 0.45 and ≤ 0.65 V | 0.5135 to 0.5429 (30 samples) |  |  | extracted detector |
| Detector hysteresis, mismatch at typical (`detector_hysteresis_mismatch`) | ≥ 30 mV | 105.3 to 124.9 (30 samples) |  |  | extracted detector |
| Input current with READY high, rail held at 0.8 V, VIN = 300 mV (`quiet_current_ready`) | ≤ 100 nA |  |  | 2.25 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Input current with EN low, rail held at 0.8 V, VIN = 300 mV (`quiet_current_disabled`) | ≤ 100 nA |  |  | 2.25 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Model against transistors: rail 200 periods after a 200 mV step, 5 pF (`model_agreement`) | ≤ 10 % | 0.04731 |  |  | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY stays high from its rise until the ring has stopped, 200 mV step, 5 pF (`ready_holds`) | ≥ 1 | 1 | 1 | 1 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY rises after a 300 mV input step, 5 pF on the rail (`startup_300mv`) | ≥ 1 | 1 | 1 | 1 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Time from the 300 mV input step to READY, in oscillator periods, 5 pF on the rail (`ready_within_300_periods_300mv`) | ≤ 300 | 25 | 40 | 24 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Rail at which READY rises in the 300 mV start-up, 5 pF on the rail, 0 and 70 C (`detector_trip_rise_chain_300mv`) | ≥ 0.45 and ≤ 0.65 V | 0.5553 at 0 C, 0.6142 at 70 C | 0.5125 at 0 C, 0.5318 at 70 C | 0.5847 at 0 C, 0.6746 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Largest READY/RAIL for RAIL from 0.1 to 0.42 V before READY rises, 200 mV start-up, 0 and 70 C (`ready_share_low_rail`) | ≤ 0.5 | 0.1522 at 0 C, 0.2137 at 70 C | 0.08401 at 0 C, 0.1246 at 70 C | 0.2466 at 0 C, 0.3841 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Largest READY/RAIL for RAIL from 0.1 to 0.42 V before READY rises, 300 mV start-up, 0 and 70 C (`ready_share_low_rail_300mv`) | ≤ 0.5 | 0.1329 at 0 C, 0.178 at 70 C | 0.09611 at 0 C, 0.1166 at 70 C | 0.1854 at 0 C, 0.2646 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY rises after a 180 mV input step, 5 pF on the rail, 0 and 70 C (`startup_180mv`) | ≥ 1 | 1 at 0 C, 1 at 70 C | 1 at 0 C, 1 at 70 C | 1 at 0 C, 1 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Largest peak-to-peak VDDR within a ring period, 200 mV start-up, in % of VIN (`vddr_ripple_200mv`) | ≤ 3 % | 0.5799 | 0.8051 | 0.482 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Largest peak-to-peak VDDR within a ring period, VIN = 80 mV, 0 and 70 C, in % of VIN (`vddr_ripple_80mv`) | ≤ 3 % | 0.6084 at 0 C, 0.2726 at 70 C | 1.714 at 0 C, 0.7761 at 70 C | 0.003125 at 0 C, 0.002149 at 70 C | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Largest peak-to-peak VDDR within a ring period, VIN = 80 mV, mismatch at the slow corner, 0 C (`vddr_ripple_80mv_mismatch_ss_cold`) | ≤ 3 % |  | 0.9425 to 2.301 (30 samples) |  | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Largest peak-to-peak VDDR within a ring period, VIN = 80 mV, mismatch at the fast corner, 70 C (`vddr_ripple_80mv_mismatch_ff_hot`) | ≤ 3 % |  |  | 0.003811 to 0.02102 (30 samples) | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Settled rail, VIN = 300 mV, detector and 5 pF on the rail, ring kept running (`pump_settle_300mv`) | ≥ 0.75 V | 1.728 | 1.573 | 1.678 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Swing of the stage that drives the buffer, VIN = 80 mV, mismatch at the slow corner, 0 C (`ring_swing_80mv_mismatch_ss_cold`) | ≥ 60 % |  | 71.83 to 79.47 (30 samples) |  | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Swing of the stage that drives the buffer, VIN = 80 mV, mismatch at the fast corner, 70 C (`ring_swing_80mv_mismatch_ff_hot`) | ≥ 60 % |  |  | 65.9 to 73.56 (30 samples) | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Rising trip of the rail detector, mismatch at typical, 0 C (`detector_trip_rise_mismatch_cold`) | ≥ 0.45 and ≤ 0.65 V | 0.4697 to 0.4991 (30 samples) |  |  | extracted detector |
| Detector hysteresis, mismatch at typical, 0 C (`detector_hysteresis_mismatch_cold`) | ≥ 30 mV | 98.23 to 117.6 (30 samples) |  |  | extracted detector |
| Rising trip of the rail detector, mismatch at ff_hot, 70 C (`detector_trip_rise_mismatch_hot`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.5814 to 0.6115 (30 samples) | extracted detector |
| Detector hysteresis, mismatch at ff_hot, 70 C (`detector_hysteresis_mismatch_hot`) | ≥ 30 mV |  |  | 89.14 to 110.2 (30 samples) | extracted detector |
| Rising trip of the rail detector, RAIL at 0.1 V/ms into 5 pF, 0 and 70 C (`detector_trip_rise_pump_slope`) | ≥ 0.45 and ≤ 0.65 V | 0.4586 at 0 C, 0.6028 at 70 C | 0.4923 at 0 C, 0.6001 at 70 C | 0.5371 at 0 C, 0.5875 at 70 C | extracted detector |
| Rising trip of the rail detector, RAIL at 25 V/ms into 5 pF, fast corner (`detector_trip_rise_fast`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.7087 | extracted detector |
| Rising trip of the rail detector, RAIL at 0.19 V/ms into 5 pF, slow corner, 0 C (`detector_trip_rise_fast_ss_cold_0c`) | ≥ 0.45 and ≤ 0.65 V |  | 0.543 |  | extracted detector |
| Rising trip of the rail detector, RAIL at 3.2 V/ms into 5 pF, slow corner, 70 C (`detector_trip_rise_fast_ss_cold_70c`) | ≥ 0.45 and ≤ 0.65 V |  | 0.5566 |  | extracted detector |
| Rising trip of the rail detector, RAIL at 1.2 V/ms into 5 pF, typical, 0 C (`detector_trip_rise_fast_tt_0c`) | ≥ 0.45 and ≤ 0.65 V | 0.6094 |  |  | extracted detector |
| Rising trip of the rail detector, RAIL at 10.9 V/ms into 5 pF, typical, 70 C (`detector_trip_rise_fast_tt_70c`) | ≥ 0.45 and ≤ 0.65 V | 0.6421 |  |  | extracted detector |
| Rising trip of the rail detector, RAIL at 4 V/ms into 5 pF, fast corner, 0 C (`detector_trip_rise_fast_ff_hot_0c`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.6424 | extracted detector |
| Rising trip of the rail detector, RAIL at 25.6 V/ms into 5 pF, fast corner, 70 C (`detector_trip_rise_fast_ff_hot_70c`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.7096 | extracted detector |
| Rising trip of the rail detector, mismatch at ff_hot, 0 C (`detector_trip_rise_mismatch_ff_hot_0c`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.4697 to 0.5005 (30 samples) | extracted detector |
| Rising trip of the rail detector, RAIL at 25.6 V/ms into 5 pF, mismatch at ff_hot, 70 C (`detector_trip_rise_fast_mismatch`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.6997 to 0.7192 (30 samples) | extracted detector |
| Rail at which READY rises in the 200 mV start-up, 5 pF on the rail, mismatch at ff_hot, 70 C (`detector_trip_rise_chain_mismatch`) | ≥ 0.45 and ≤ 0.65 V |  |  | 0.6044 to 0.6255 (10 samples) | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Detector supply current at 0.75 V of RAIL, slow corner, 0 C (`rail_load_detector_ss_cold`) | ≤ 0.01 nA |  | 0.005794 |  | extracted detector |
| Detector supply current at 0.75 V of RAIL, typical, 27 C (`rail_load_detector_tt`) | ≤ 0.37 nA | 0.08914 |  |  | extracted detector |
| Detector supply current at 0.75 V of RAIL, fast corner, 70 C (`rail_load_detector_ff_hot`) | ≤ 5.6 nA |  |  | 2.75 | extracted detector |
| READY rises a second time after RAIL has sagged with no main converter, 5 pF (`hiccup_second_cycle`) | ≥ 2 | 2 | 2 | 2 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY never counts as high while RAIL is under 0.30 V, no main converter (`hiccup_ready_low_rail`) | ≤ 0 | 0 | 0 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Rail hysteresis on the chain's own decay less the dip from charging G, no main converter (`hiccup_dip_margin`) | ≥ 20 mV | 147.3 | 144.3 | 152 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| READY holds from its first rise, in ring periods, no main converter (`hiccup_ready_hold`) | ≥ 10 | 48.53 | 40.68 | 23.91 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Ring periods from READY's fall to the ring's restart, no main converter (`hiccup_restart`) | ≤ 30 | 0.08232 | 1.286 | 0.5845 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Input current 50 ring periods after EN is pulled low at 0.35 V of RAIL, no main converter (`park_current`, stretch) | ≤ 100 nA | 4.884 | 0.3108 | 251.8 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Settled rail, VIN = 200 mV, detector and 5 pF on the rail, ring kept running, mismatch at the fast corner (`pump_settle_200mv_mismatch_ff_hot`) | ≥ 0.75 V |  |  | 1.012 to 1.043 (10 samples) | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Worst error of the model's pump fit over its block runs, as a share of the highest rail (`model_fit_pump`) | ≤ 1 % | 0 | 0 | 0 | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Model against transistors: rail 200 periods after a 200 mV step, 5 pF, slow and fast corners (`model_agreement_corners`) | ≤ 10 % |  | 2.2 | 0.2352 | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Model against transistors: worst time to a RAIL level of 0.30 to 0.75 V after a 200 mV step, 5 pF (`model_rise_5pf`) | ≤ 10 % | 6.102 | 3.064 | 6.075 | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Model against transistors: worst time to a RAIL level of 0.30 to 0.75 V after a 200 mV step, 50 pF (`model_rise_50pf`) | ≤ 10 % | 3.449 | 3.106 | 2.762 | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Settled rail of the averaged model, VIN = 200 mV, detector and 5 pF on the rail (`model_settle_200mv`) | ≥ 0.75 V | 1.122 | 1.087 | 1.034 | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| Swing of the low-input ring's stage that drives the buffer, VIN = 50 mV, 0 and 70 C (`ring_low_swing_50mv`, stretch) | ≥ 60 % | 67.78 at 0 C, 15.21 at 70 C | 0 at 0 C, 0 at 70 C | 68.15 at 0 C, 0 at 70 C | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| Swing of the low-input ring's stage that drives the buffer, VIN = 80 mV, 0 and 70 C (`ring_low_swing_80mv`) | ≥ 60 % | 96.7 at 0 C, 90.27 at 70 C | 71.52 at 0 C, 81.92 at 70 C | 96.59 at 0 C, 78.78 at 70 C | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| READY rises after a 200 mV input step, low-input ring, 5 pF on the rail (`ring_low_startup`) | ≥ 1 | 1 | 1 | 1 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| Time from the 200 mV input step to READY in oscillator periods, low-input ring, 5 pF on the rail (`ring_low_ready_within_300_periods`) | ≤ 300 | 27 | 29 | 31 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |

An empty cell is a corner at which the row is not asked for. The stretch row's "keeps oscillating" is read as at least three periods with a swing of 60 % of VIN at each 5 mV step. The rows that miss are the detector's at ff_hot, 70 C, on its fastest ramps: `detector_trip_rise_fast`, `detector_trip_rise_fast_ff_hot_70c`, `detector_trip_rise_fast_mismatch` and `detector_trip_rise_chain_300mv`, all recorded as out of reach after three more attempts (`doc/attempts/`, 5 to 7, with the bound in `signoff/ticstart.toml`), and the stretch rows `park_current` and `ring_low_swing_50mv`. Two of the four planted faults of this configuration, `pump_clock_phase_settle` and `pump_clock_phase_model`, are no longer caught: they plant a capacitor on the wrong clock phase in the pump's schematic, and the chain now simulates the drawn pump, so the same patch is caught by the pump's LVS instead. They and the cases that no row runs are listed in `signoff/pending`, which CI prints. `doc/crossings.md` has the figures at the crossings of the ranges, and `doc/datasheet.md` every row's margin at each corner.

Each drawn block also has a configuration of kind analog that judges it alone, with zero Magic and KLayout DRC errors, an LVS match and rows on a bench of its own (same CI run):

| Block | Verdict | Drawn area | Own rows, extracted |
|---|---|---|---|
| `sbi_ring` | SIGNOFF PASS | 4064.5 um2 (190.5 by 21.3 um) | ring with its well diodes, buffer and pump at 80 mV (`ring_alone_swing_80mv`, at least 60 %): 95.40 and 87.26 % (tt, 0 and 70 C), 75.87 and 80.05 % (ss_cold), 93.84 and 71.32 % (ff_hot) |
| `detector` | SIGNOFF OPEN | 6028.1 um2 (142.3 by 42.4 um) | rising trip on each corner's fast ramp, table below; the row at ff_hot, 70 C is out of reach |
| `pump` | SIGNOFF PASS | 12252.2 um2 (164.9 by 74.3 um) | open rail with ideal 200 mV clocks at the corner's 200 mV ring period (at least 0.95 V): 1.156 V (tt), 1.164 V (ss_cold), 1.135 V (ff_hot) |
| `clock_buffer` | SIGNOFF PASS | 1780.3 um2 (85.8 by 20.7 um) | slowest CLK or CLKB edge at 200 mV into the pump (at most 10 % of the period): 2.22 % (tt), 3.06 % (ss_cold), 4.61 % (ff_hot) |
| `header` | SIGNOFF PASS | 1359.6 um2 (29.3 by 46.4 um) | drop at 80 mV with the ring's and buffer's leakage (at most 3 %): 0.82 to 1.28 % (tt), 2.51 and 2.67 % (ss_cold, 0 and 70 C), 0.37 to 0.82 % (ff_hot) |
| `stop_gate` | SIGNOFF PASS | 414.9 um2 (24.8 by 16.7 um) | G through a 200 mV VIN step with RAIL at 0 (at most 30 mV): 4.1 to 11.4 mV (tt), 2.7 to 5.9 mV (ss_cold), 7.5 to 22.5 mV (ff_hot) |

The planted faults of the drawn blocks fail LVS as they must: one p-well tap left out of a ring stage (`ring_tap_missing`), the fourth detector unit's p-well on VSS (`detector_well_to_vss`), one MIM unit of a flying capacitor left unconnected (`pump_mim_unit_open`), and the wrong-phase capacitor in the pump's schematic alone (`pump_clock_phase_lvs`). In the ticstart run `stop_gate_no_en_pmos` (the PMOS that EN drives wired to READYB, in the schematic and the drawing) fails `quiet_current_disabled`, and `sbi_feedback_from_input` (the feedback inverter fed from the stage input, in the schematic and the layout script) fails `ring_swing_80mv`.

The drawn detector alone (`signoff run signoff/detector.toml`, in the same CI run) ends SIGNOFF OPEN: zero Magic and KLayout DRC errors, LVS match, 6028.1 um2 (142.3 by 42.4 um), and its planted fault (`tests/faults/detector_well_to_vss.patch`, the fourth unit's p-well on VSS) fails LVS as it must. Its rows judge the rising trip on a ramp at twice the fastest RAIL slope of each corner's 300 mV start-up at the same temperature (`detector_alone`, at least 0.45 V and at most 0.65 V). The schematic column is `signoff sim signoff/detector.toml detector_alone --schematic` at each corner on commit 64c00c7 (the same schematic, trims and well diodes), so the difference is what extraction adds.

| Corner | Slope | Extracted | Schematic |
|---|---|---|---|
| tt, 0 C | 1.2 V/ms | 0.6094 V | 0.5836 V |
| tt, 70 C | 10.9 V/ms | 0.6421 V | 0.6078 V |
| ss_cold, 0 C | 0.19 V/ms | 0.5430 V | 0.5110 V |
| ss_cold, 70 C | 3.2 V/ms | 0.5566 V | 0.5264 V |
| ff_hot, 0 C | 4.0 V/ms | 0.6424 V | 0.6223 V |
| ff_hot, 70 C | 25.6 V/ms | 0.7096 V | 0.6812 V |

The row at ff_hot, 70 C misses for the reason of `detector_trip_rise_fast` and is out of reach with it. The trims to VSS were set on the extraction so that every tap is within 0.3 % of k/8 of RAIL as RAIL passes 0.55 V on the 25.6 V/ms ramp at ff_hot, 70 C. Tap 3, which the sink's gates load, takes the smallest MIM (1 by 1 um), and taps 6 and 7 need none.

## Low-input ring

`ticstart_low` is the same chain with a second ring, `sbi_ring_low`, tuned for inputs under 80 mV. At 50 mV and 70 C a plain inverter's peak gain is near one, and the first ring stops there at tt. The low-input stage uses longer channels (nfet 40/1.25, pfet 18/3.5), which cut DIBL and strengthen the body's pull that the self-bias wells feed back, so the stage's gain at its switching point at tt 70 C, 50 mV, is 1.25 against 1.07. Length costs speed at 200 mV, and at ff 70 C READY only rises and holds while the ring's period stays under about 21 us, because the pump must feed the detector's own current near its trip and then the charge of G. The lengths are set by that limit: the ring runs at 18.5 us there, against about 8 us for the drawn ring. `doc/failures.md` has the longer stages that were tried. The ring is not drawn, so its schematic carries well diodes and wire loads estimated from a 17 um stage.

The figures come from the CI run of 303cd1f, with the low-input ring as its schematic and every other block extracted from its drawing.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Swing at 50 mV, 0 and 70 C (`ring_low_swing_50mv`, stretch, aim 60 %) | 67.78, 15.21 % | stopped, stopped | 68.15 %, stopped |
| Swing at 80 mV, 0 and 70 C (`ring_low_swing_80mv`, at least 60 %) | 96.70, 90.27 % | 71.52, 81.92 % | 96.59, 78.78 % |
| READY after a 200 mV step (`ring_low_startup`) | 1 | 1 | 1 |
| Periods from the step to READY (`ring_low_ready_within_300_periods`, at most 300) | 27 | 29 | 31 |
| RAIL at READY, READY held until the ring stops (printed, no row) | 0.546 V, 1 | 0.494 V, 1 | 0.614 V, 1 |
| Ring period at 200 mV (period probe of `ready_low`) | 163 us | 2.91 ms | 16.9 us |

For comparison, the first ring in `ring80` at 50 mV swings 52 % at tt, 27 C and stops at ss_cold, 0 C and ff_hot, 70 C (`make plot-runs`). At 50 mV the low-input ring does not run at ss_cold, nor at ff_hot 70 C, and swings only 15.2 % at tt 70 C (21.7 % before the buffer change, whose first stage loads the ring a little more), so the 50 mV row misses its aim there. Under mismatch at 80 mV, ten fixed-seed samples held 69.8 to 75.5 % at ss_cold, 0 C and 77.6 to 80.0 % at ff_hot, 70 C (a private configuration under `build/`, before the buffer change). The ring is not drawn, and its swing at 80 mV is judged on its schematic only.

## Benches

Each bench is a plain ngspice deck in `benches/`. The ring benches first run a short transient to find the ring's period (`benches/period_probe.spice`, which they include), then size their run and their largest step from it, so a bench takes about as many time steps at every corner. `benches/measure.py` reads the waveforms that a deck writes and prints the figures; `tests/test_measure.py` holds its known-answer tests.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| `ring80` | Whole chain, VIN step to 80 mV; the record is sized by the edges counted after the ring starts, 36 periods, extended at most four times | `swing_pct` over the last 5 periods, `vddr_drop_pct`, `vddr_ripple_pct` (largest peak-to-peak VDDR within one of those periods, in % of VIN), `pin_nw` (mean input power over the same periods), `g_peak_mv` |
| `settle` | Stop-open chain (`benches/open_chain.spice`), 200 or 300 mV, 300 periods | `rail_v`, `rail_drift_mv` |
| `ready` | Whole chain, 180, 200 or 300 mV step, EN on RAIL through 100 kohm, 5 pF | `ready`, `ready_periods`, `pin_uw`, `rail_at_ready_v`, `g_peak_mv`, `ready_held`, `vddr_ripple_pct` (largest peak-to-peak VDDR within a ring period from the third period to READY), `clk_swing_pct` (the smaller median swing of CLK and CLKB over the same periods) |
| `ramp` | Whole chain, VIN ramp over 1000 periods of the 200 mV ring, seeded noise current at OSC | `ready` |
| `detector` | Detector alone: RAIL ramped 0 to 0.8 V and back through 100 kohm over 25 s, and two more copies ramped at 0.1 V/ms and 25 V/ms into 5 pF, with a breakpoint every 10 mV of those ramps | `trip_rise_v`, `hyst_mv`, `idd_na`, `trip_rise_pump_v`, `trip_rise_fast_v` |
| `detector_alone` | The detector alone with its well diodes, RAIL ramped to 0.8 V at the slope `slope_fast` that each row sets, into 5 pF (`signoff/detector.toml`, and the fast rows of `signoff/ticstart.toml`) | `trip_rise_fast_v`, and `tap1_error_pct` to `tap7_error_pct`, each tap against k/8 of RAIL as RAIL passes 0.55 V |
| `hiccup` | Whole chain, 200 mV step, 5 pF, no main converter, two READY cycles | `ready_cycles`, `dip_mv`, `ready_hold_periods`, `rail_at_fall_v`, `ready_low_rail`, `hyst_margin_mv`, `restart_periods` |
| `park` | Whole chain, 200 mV step, 5 pF, no main converter; EN pulled low through 10 kohm from a copy of RAIL once RAIL passes 0.35 V | `iin_park_na` 50 periods later, `rail_parked_v` |
| `quiet` | Whole chain with EN high, and stop-open chain with EN low, RAIL held at 0.8 V through 10 kohm; 0.25 ms, run on to 0.5 s only once both rings are unpowered | `iin_ready_na`, `iin_disabled_na` |
| `minvin` | Whole chain, VIN stepped down from 80 mV in 5 mV steps | `vin_min_mv` |
| `ring_alone` | The drawn ring alone with its well diodes, buffer and pump, 80 mV (`signoff/sbi_ring.toml`) | `swing_pct` |
| `pump_alone` | The drawn pump alone with its well diodes, clocked by two ideal anti-phase sources of 200 mV at the corner's 200 mV ring period, input from 200 mV, RAIL open on 0.5 pF, 400 periods (`signoff/pump.toml`) | `rail_open_v` |
| `buffer_alone` | The drawn clock buffer with its well diodes from an ideal 200 mV VDDR, its inputs two ring-like sources through 1 Mohm at the corner's 200 mV ring period, into the pump with RAIL held at 0.5 V, 30 periods (`signoff/clock_buffer.toml`) | `edge_pct` (slowest 10 to 90 % edge of CLK and CLKB over the last two periods, in % of the period), `swing_pct`, `clk_low_mv` |
| `header_alone` | The drawn header at 80 mV through 10 ohm with its gate at VSS, loaded by the buffer with its inputs held and the ring opened into a chain of eleven stages, operating point (`signoff/header.toml`) | `drop_pct` |
| `stop_gate_alone` | The drawn stop gate with RAIL held at 0, VIN stepped to 200 mV in 1 us, the header's gate as its load (`signoff/stop_gate.toml`) | `g_peak_mv` |
| `model` | Command bench (`benches/model.py`): block runs, the averaged model's fit, the model against the stop-open chain on 5 pF and on 50 pF, the 1 nF record (see below) | `rail_error_pct`, `rise_error_5pf_pct`, `rise_error_50pf_pct`, `rail_model_settled_v`, fitted parameters, record figures |
| `ring_low` | As `ring80`, on `ticstart_low`, at 50 and 80 mV | As `ring80` |
| `ready_low` | As `ready`, on `ticstart_low`, 200 mV | As `ready` |
| `stage_dc` | One ring stage with its well diodes, its input swept from 0 to VIN in 10 uV steps (`datasheet/datasheet.toml`, outside CI) | `vm_mv`, `vm_offset_mv`, `gain` at the switching point, `fb_at_vm_mv` |

The run itself of `ring80` and `ring_low` is `benches/swing_run.spice`, and that of `ready` and `ready_low` is `benches/ready_run.spice`; each deck only includes its top level, places it and names its record. Every bench that holds a drawn block simulates it extracted from its layout (`build/layout/BLOCK.gds`, built by `make layout`) with its well-diode cell `BLOCK_wells` beside it (the header has no well of its own nets). Each run takes at most 100 points a ring period (`ring80`, `ready` and their low-input twins) or 50 (`settle` and the model's pump and chain runs), and the period probe 1000 points a window; against 200 and 100 points these move RAIL at READY by 1.4 mV, the swing by 0.02 points and the settled rail by 0.5 mV, at about 30 % less CPU. A transient that stops short of its end, in the period probe too, ends the bench with an error (`benches/run_check.spice`, `tests/test_benches.py`).

On a clean clone of commit 303cd1f with an empty HOME, `.ci/run` took 25 min 9 s of wall time and 10833 s of user CPU on 8 cores and ended green: SIGNOFF PASS for `sbi_ring`, `pump`, `clock_buffer`, `header` and `stop_gate`, and SIGNOFF OPEN for `ticstart` and `detector`, whose open items are all on the pending list. In it, `signoff run signoff/ticstart.toml` spent 1128 s on its spec check and 262 s on its four planted faults, and the six blocks' own configurations 81 s on their checks together (from the run's log). Extraction costs time: one `ready` run at tt, 200 mV, took 42.3 s of CPU with every block extracted against 26.0 s on the schematic chain (one thread each, the run folders of `signoff sim` replayed by hand). Every ngspice run holds one thread (`models/one_thread.spice`), since the kit's OpenMP build otherwise ran two, which cost half as much CPU again for a job a core. On a machine with two cores the same run would take about four times as long. Commit 2294f57 (the results table's naming of the netlists, a header comment and documents) ran `.ci/run` the same way in 24 min 14 s and 10431 s of user CPU, and commit fea4e5c (the layout scripts' shared command line, one well-card rule, shared lines in `measure.py` and `model.py`) in 24 min 24 s and 10503 s, in a folder with no shared lock beside it, so its lock check did not run (`signoff lock` passes in the working tree). Both gave the same verdicts and a results table equal to that of 303cd1f line for line. After them, `make sim` builds the drawn blocks first; on a clean clone with an empty HOME it took 102 s of wall time and 615 s of user CPU. The CI run of commit 153fa7d, with 200 points a period and the quiet bench's 1 ms window, took 40 min 19 s and 15660 s of user CPU, and two of its planted faults failed for the reason given under Results; the steps and window were then set as above.

## Averaged model

`models/ticstart_avg.va` is an averaged, event-free Verilog-A model of the whole chain between VIN and RAIL, which OpenVAF compiles into `build/models/ticstart_avg.osdi` (`make models`). It replaces the ring by its frequency and the pump by a ladder of five averaged stages that follows that frequency, so a record of seconds at ss_cold takes a fraction of a CPU second. Its equations, with x = VIN - v_ref, N = 5 stages and Cfly = 2 pF:

| Part | Equation | Fitted from |
|---|---|---|
| Ring | f = f_ref exp(x / (n_ring VT) + bend x^2) | ring period at seven levels of VIN |
| Pump, open circuit | Voc = gain (N + 1) VIN - N i_leak (1 - exp(-VIN / VT)) / (f Cfly). i_leak is positive for the pump as drawn. It comes out negative for a pump whose open rail rises as its clock slows, and then interpolates between f/2 and f. The leakage vanishes with VIN, so RAIL stays at 0 V before the input step | open rail at f and at f/2 |
| Pump, stages | Each stage lifts its input by (Voc - VIN) / N and passes its drop d to the next node as I = d / (r max(1 + N k_drop \|d\|, 0.1)), with r = k_rout / (f Cfly), from VIN through the inner nodes n1 to n4 to RAIL. Settled, the five drops are equal, so the pump is Voc behind Rout (1 + k_drop D) at a total drop D, with Rout = k_rout N / (f Cfly) | loaded rail at f, and the current into RAIL held at 0.3 V |
| Pump, charge | c_inner from each inner node to VIN (the flying capacitors' charge, whose bottom plates follow VIN through the buffer), c_pump on RAIL | the loaded rail's rise on 5 pF |
| Rail loads | I = i_sat (1 - exp(-RAIL / v_sat)) + g_load RAIL + i_div (exp(RAIL / v_div) - 1), and c_load on RAIL | current of the detector and stop gate against RAIL, on a slow and a fast ramp |
| Input | I(VIN) = f c_run VIN + the five stage currents + the first stage's own | input current at each ring level |

k_drop is where the old single Thevenin source went wrong. At tt the pump passes 1.64 nA into RAIL held at 0.3 V, half of what its resistance at a small drop would give, because each stage's switches pass less per volt as their drop grows. The inner nodes hold the other part: on 5 pF the flying capacitors take up a charge comparable to the rail's own before RAIL gets far. Three more candidates were looked at and left out. The ring starts at once: in the 5 pF chain of the record runs its first edge comes 0.06, 0.6 and 0 periods after the step (tt, ss_cold, ff_hot), its first two periods are 25 % short to 7 % long, and from the third on it runs within 1 % of its settled period. The clock's swing and its overlap are already inside gain and the stage resistance, since the pump runs are clocked through the real buffer. The header drops less than 1 mV from the second period on while RAIL rises, which moves the ring's frequency by under 3 %.

Every parameter is a module parameter, and the `model` bench fits them afresh at each corner from block runs on transistors at that corner (every drawn block extracted), in a pool of three ngspice processes:

| Run | Circuit and stimulus | Gives |
|---|---|---|
| Ring levels | Header, ring with its well diodes, buffer and pump, RAIL on 1 pF, G held at VSS. VIN steps through 10 ohm to 80, 100, 130, 160, 200, 250 and 300 mV, one run each, and the period is taken from the edges in the second half of the period probe's last window | f_ref, n_ring, bend (linear least squares on ln f), c_run |
| Pump | Header, buffer and pump at 200 mV. A bench clock at the 200 mV ring frequency drives the buffer's two inputs through 1 Mohm each, with a VIN swing, edges of a ring period over 11 and the second input a stage delay behind. The clock starts as the input step ends (11 us), as the chain's ring does. RAIL is left open on 0.5 pF at f and at f/2, loaded with 4 N / (f Cfly) on 5 pF (300 clock periods each), and held at 0.3 V by a source (150 periods) | settled rails from an exponential fit of each rail's last half and the held rail's current from its last tenth, then gain, i_leak, k_rout and k_drop (bounded least squares, which meets the four points exactly). c_inner and c_pump by least squares of the ladder, integrated in Python, on the loaded rail's means over each clock period |
| Rail loads | Detector and stop gate wired as in the stop-open chain, RAIL ramped from 0 to 1.4 V through 1 Mohm at 0.1 V/s and at 100 V/s (about the chain's own slope), Gear integration | i_sat, v_sat, g_load, i_div, v_div from the slow ramp (non-negative least squares for the amplitudes). c_load from the fast ramp's current above the slow ramp's at the same RAIL, its median over RAIL (which passes over the detector's trip) divided by 100 V/s |

None of these runs holds the stop-open chain, and the fits read nothing from it. The bench then runs the chain on transistors (`benches/open_chain.spice`, 200 mV step through 10 ohm) twice: with 5 pF on RAIL for a little over 200 ring periods, and with a 50 pF store until five periods after RAIL passes 0.75 V. The 50 pF run goes on in segments of 50 periods and stops early once ten more segments at the last one's gain would not take RAIL to 0.75 V, so a weak pump costs no more than a good one.

- `rail_error_pct` compares the transistors' and the model's rail (same step, 5 pF) 200 periods after the step, as a share of the transistors' rail.
- `rise_error_5pf_pct` and `rise_error_50pf_pct` take each RAIL level from 0.30 to 0.75 V in 50 mV steps, and compare the time from the step at which the model reaches it with the time at which the chain does. The figure is the largest difference, as a share of the chain's time, and `rise_worst_level_5pf_v` and `rise_worst_level_50pf_v` name its level. On 5 pF the charge held in the pump's flying capacitors sets much of the rise. On 50 pF the store dominates and the pump's resistance sets it, as in the 1 nF record.
- A rail that never reaches a level leaves that rise figure unprinted, so its row fails as not measured while the other rows are judged on their own figures. This is what happens with the planted `pump_clock_phase` fault.

The model is then run to its settled rail with 5 pF (`rail_model_settled_v`), which comes from the fitted pump and loads alone. It is run for as long again with VIN held at 0, and the bench fails if RAIL moves by more than 1 mV (`rail_model_zero_input_mv`). Last, it charges a 1 nF store from the 200 mV step (`record_t075_ms`, `record_rail_v`). The bench exits with an error when a run is aborted, a file is missing or garbled, a fit does not converge or a figure is not a number. It leaves `model_rails.txt` and `model_rails_50pf.txt` (both rails against time, on 5 and 50 pF) and `model_record.txt` (the 1 nF record) in its run folder for plots.

The configuration's `[spice] osdi` key puts the compiled model into signoff's start-up file, which every ngspice run of the configuration reads, the model bench's own decks included. A `.spiceinit` in the bench's run folder would hide that file, so the bench stops with an error if it finds one.

The figures below come from `make record` on commit 303cd1f, with every block of the chain extracted (`signoff sim signoff/ticstart.toml model` at each corner, 200 mV, the model fitted at that corner). The level in parentheses is the one that sets the rise figure.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rail 200 periods after the step, transistors (V) | 1.115 | 1.014 | 1.024 |
| Rail 200 periods after the step, model (V) | 1.115 | 0.9921 | 1.026 |
| Model against transistors (`rail_error_pct`, %) | 0.05 | 2.20 | 0.24 |
| Rise on 5 pF, worst time error (`rise_error_5pf_pct`, %) | 6.10 (0.60 V) | 3.06 (0.75 V) | 6.08 (0.65 V) |
| Rise on 50 pF, worst time error (`rise_error_50pf_pct`, %) | 3.45 (0.30 V) | 3.11 (0.30 V) | 2.76 (0.75 V) |
| 50 pF: time to 0.75 V, transistors (ms) | 27.39 | 618.1 | 2.526 |
| 50 pF: time to 0.75 V, model (ms) | 26.75 | 612.6 | 2.457 |
| Model's settled rail, 5 pF (`rail_model_settled_v`, V) | 1.122 | 1.087 | 1.034 |
| Model's rail with VIN held at 0 (`rail_model_zero_input_mv`, mV) | 0 | 0 | 0 |
| 1 nF record: time to 0.75 V (`record_t075_ms`, ms) | 467.2 | 10552 | 43.21 |
| 1 nF record: settled rail (`record_rail_v`, V) | 1.122 | 1.087 | 1.034 |
| Model CPU, 1 nF record (`record_cpu_s`, s) | 0.17 | 0.19 | 0.20 |
| Transistor CPU, 200 periods on 5 pF (`chain_cpu_s`, s) | 72.0 | 62.9 | 52.8 |
| Transistor CPU, 50 pF to 0.75 V (`store_cpu_s`, s) | 70.9 | 101.9 | 74.5 |
| CPU of all the bench's ngspice runs (`bench_cpu_s`, s) | 320.3 | 320.7 | 263.7 |
| Open-circuit rail, fitted (`model_voc_v`, V) | 1.148 | 1.154 | 1.089 |
| Output resistance at a small drop, fitted (`model_rout_gohm`, Gohm) | 0.235 | 9.21 | 0.0171 |
| Growth of the resistance with the drop (`k_drop`, 1/V) | 1.14 | 0.04 | 1.53 |
| Pump capacitance, each inner node and RAIL (`c_inner`, `c_pump`, pF) | 3.70, 3.32 | 2.47, 5.29 | 4.01, 2.57 |
| Rail loads' capacitance (`c_load`, pF) | 0.77 | 0.78 | 0.71 |
| Ring frequency at 200 mV, fitted (`f_ref`, kHz) | 9.52 | 0.662 | 126 |
| Worst ring-fit error over the seven levels (%) | 3.5 | 3.5 | 0.8 |
| Worst ladder-fit error, share of the settled rail (%) | 3.5 | 0.9 | 5.3 |
| Worst rail-load fit error from 0.65 V up (%) | 13.3 | 11.9 | 25.2 |

The largest errors left are on 5 pF at tt and ff_hot, 6.10 % at 0.60 V and 6.08 % at 0.65 V, just past the detector's trip (0.55 and 0.62 V there). When READY rises the chain's RAIL dips while the stop gate charges G, and the model's rail loads are smooth and carry no such charge, so the model runs a little ahead from there on. With the first buffer and only the ring and detector extracted (`make record` on commit 31be2ba) the same figures were 4.35 and 5.85 %, and the 1 nF store reached 0.75 V after 523 ms, 14.7 s and 52 ms; the new buffer's fuller clock at ss_cold and ff_hot pumps faster.

With the single Thevenin source of commit 6ca57d1, the same bench read 34.8, 13.6 and 39.8 % on 5 pF and 31.2, 7.2 and 34.7 % on 50 pF (tt, ss_cold and ff_hot, the model early at every level), and its 1 nF store reached 0.75 V after 394 ms, 14.1 s and 39 ms, against 523 ms, 14.7 s and 52 ms now (the record's own runs above). The 50 pF chain adds about one chain run to the bench. Before it, `signoff sim signoff/ticstart.toml model` on commit 616d845 took 172, 189 and 152 s of CPU (user and system, tt, ss_cold and ff_hot). `make record` on c56227e took 766 s for the three corners together, and 302 s of wall time on three cores.

Five rows hold the model: the specification's `model_agreement` (10 % at tt), `model_agreement_corners` (the same limit at ss_cold and ff_hot, which gates, since both meet it with a wide margin), `model_rise_5pf` and `model_rise_50pf` (the two rise figures, at most 10 % at every corner) and `model_settle_200mv` (the model's settled rail at least 0.75 V at every corner). `tests/test_model_fit.py` recovers known parameters from synthetic data for every fit, checks that missing and garbled inputs fail, and checks the error and rise figures' known answers in both orders. It also compiles the Verilog-A source, checks it for event functions, compares its settled rail and its rise after a step with the same equations solved in Python, and checks that RAIL stays at 0 V before a step with the leakage of either sign.

## Use

The project needs these tools on the machine: ngspice (45), OpenVAF (the OpenVAF-reloaded build, as `openvaf`), the SKY130 kit under `$PDK_ROOT/sky130A`, Python 3.11 with pip, GNU make and `signoff`, the sign-off command. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows on `signoff/pending` are open.

```
make sim        # the ready bench at typical, printing its figures
make test       # what CI runs: unit tests, device tables, layout check, every signoff run, pending list
make tables     # device tables into build/tables and doc/device_tables.md
make layout     # each drawn block's GDS into build/layout, and its well-diode cell (circuits/BLOCK_wells.spice)
make picture    # each drawn block's picture (doc/BLOCK.png)
make crossings  # benches at the crossings of the ranges, outside CI (crossings/crossings.toml, doc/crossings.md)
make models     # the averaged model, compiled by OpenVAF into build/models/ticstart_avg.osdi
make record     # the model bench at tt, ss_cold and ff_hot into build/record, and a table of the 1 nF record
make plots      # the plot runs into build/sheet, the record into build/record, and the plots into doc/plots
make sheet-runs # the datasheet's other runs into build/sheet (floor, 300 mV, skew, extraction, stage sweeps)
```

The layout needs Magic, netgen and KLayout on the machine for the drawn blocks' configurations, and gdstk from PyPI, which `requirements.txt` lists. `make test` runs `signoff run` on `signoff/ticstart.toml` (every row of the specification, kind models) and on one configuration of kind analog for each drawn block (DRC, LVS, extraction and the block's own rows on a bench of its own): `signoff/sbi_ring.toml`, `signoff/detector.toml`, `signoff/pump.toml`, `signoff/clock_buffer.toml`, `signoff/header.toml` and `signoff/stop_gate.toml`. The drawn blocks are listed in the Makefile (`DRAWN`: all six blocks of the first chain). Their pictures and well-diode cells are committed, and the layout check (`make layout-check`, part of `make test`) draws every block afresh and fails when a committed picture or well cell is missing or differs from the drawing in a single byte. All `make` targets install the Python packages of `requirements.txt` first. `.ci/run` installs what the project uses and then runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written subcircuit a file, and the well-diode cells `BLOCK_wells.spice`, which the layout scripts write |
| `benches/` | Bench decks, the stop-open chain fixture and `measure.py` |
| `models/` | `ticstart_avg.va`, the averaged Verilog-A model, `wells.spice`, the kit's well-diode cards with their corner multipliers, `one_thread.spice`, which holds ngspice to one thread, and `spice.toml`, the simulator settings that every configuration includes |
| `signoff/` | The configurations, the project's copy of the locked limits and the pending list |
| `layout/` | One layout script (gdstk) for each drawn block, which also draws the block's picture and writes its well-diode cell |
| `crossings/` | The configuration for the crossings of the ranges |
| `datasheet/` | The configuration of the datasheet's runs, outside CI |
| `tools/` | Device tables (`tables.py`, `kit.py`), the layout check (`layout_check.py`), the results table, the model's record table, the area table and the datasheet's plots |
| `tests/` | Unit tests of the measurements, the tools and the layout check, their cases and the planted faults |
| `doc/` | Datasheet and its plots, device tables, design review, design failures, crossings, and the picture of each drawn block (`BLOCK.png`), which `make picture` draws |
