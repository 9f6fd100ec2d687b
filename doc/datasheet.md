# ticstart datasheet

ticstart is a cold-start IP on SKY130 for a body-heat wearable sensor chip. It starts from a thermoelectric generator (TEG) at 80 mV, and once the TEG gives 200 mV it lifts a start-up rail RAIL past the detector's rising trip (0.45 to 0.65 V) and raises READY, which stops the ring. RAIL stays near the trip until the chip's main boost converter takes it over. With the ring kept running, the pump settles above 0.75 V (`pump_settle_200mv`). An eleven-stage ring of gain-enhanced self-bias inverters runs from VIN through a power-down header. In each stage a small feedback inverter drives the wells of the main inverter, which keeps the stage's gain above one at 80 mV at the tt, ss and ff corners. An inverter buffer clocks a five-stage cross-coupled charge pump on MIM capacitors, a MOS-only detector with Schmitt hysteresis watches RAIL, and READY (or EN low) turns the header off, which stops the ring. Every block is SKY130 LVT transistors at L of 0.35 um or more, kit MIM capacitors and the kit's well diodes. The README has the block diagram and the cells.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VIN | in | 80 to 300 mV, from a 10 ohm source | TEG output. Feeds the header and the gate of the stop gate's hold device, nothing else |
| RAIL | out | 0 V up to the pump's settled level (1.03 to 1.73 V with the ring kept running, see `pump_settle_200mv` and `pump_settle_300mv`), 0.8 V once the main converter holds it | Start-up rail, 5 pF on every bench. The detector and the stop gate run from it |
| READY | out | 0 V to RAIL | High once RAIL has passed the rising trip (0.45 to 0.65 V). It counts as high only above both 0.225 V and RAIL/2. Loaded with 20 fF on the benches |
| EN | in | 0 V to RAIL | High enables start-up. Tie it to RAIL (through 100 kohm on the benches) for an autonomous start. Low parks the chain only while RAIL is held at 0.45 V or more |
| VSS | | 0 V | Ground and substrate |

## Operating conditions

| Condition | Min | Typical | Max | Unit | Note |
|---|---|---|---|---|---|
| VIN | 80 | 200 | 300 | mV | The ring runs from 80 mV. READY needs the input given under "Lowest input for READY" |
| Source resistance of VIN | | 10 | | ohm | The TEG's own |
| Temperature | 0 | 27 | 70 | C | |
| Capacitance on RAIL | | 5 | | pF | The chip charges a 1 nF store instead |
| RAIL held by the main converter | | 0.8 | | V | Through 10 kohm on the `quiet` bench |
| Process | | | | | tt at 27 C, ss_cold (ss, 0 C, high R and C) and ff_hot (ff, 70 C, low R and C). The chain does not work at the kit's skewed corners sf and fs. There the ring does not start at 80 mV and READY does not rise after a 200 mV step, and at fs the detector has no hysteresis. |

Rows that name 0 and 70 C run both temperatures at each corner's process. Mismatch rows draw 30 fixed-seed samples at the corner and temperature that they name.

## Results at every corner

The figures in the tables below are those of the README's results table, which `tools/results_table.py` printed from the `values.csv` of one `signoff run signoff/ticstart.toml`, the one inside `.ci/run` on a clean clone of commit 303cd1f. The drawn blocks' own rows come from `signoff run signoff/BLOCK.toml` for each of the six drawn blocks in the same CI run. "Extracted" names the drawn blocks that a row's bench holds, each extracted by Magic with capacitance and with the kit's well diodes from the drawn areas beside it. The first chain holds all six drawn blocks. "Schematic" names the low-input ring, which is not drawn and carries estimated well diodes and wire loads. "Model" rows judge the averaged model, fitted at that corner from block runs on the extracted blocks. The margin is the least distance to the limit over the values of that corner, in the row's unit, and is negative where the row is missed. A row whose figure is a flag (READY rises, 1 against at least 1) is met at a margin of 0. `python3 tools/results_table.py --margins` prints these lines from a run's `values.csv`, with the netlist spelled out in the last column.

### Rows of the specification

| Row | Figure | Corner | Limit | Value | Margin | From |
|---|---|---|---|---|---|---|
| `ring_swing_80mv` | `ring80.swing_pct` | tt | ≥ 60 % | 95.36 at 0 C, 87.2 at 70 C | 27.2 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_swing_80mv` | `ring80.swing_pct` | ss_cold | ≥ 60 % | 75.83 at 0 C, 80.23 at 70 C | 15.83 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_swing_80mv` | `ring80.swing_pct` | ff_hot | ≥ 60 % | 93.74 at 0 C, 71.06 at 70 C | 11.06 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_swing_80mv_mismatch` | `ring80.swing_pct` | tt | ≥ 60 % | 85.16 to 95.64 (60 samples) | 25.16 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_vin_min` (stretch) | `minvin.vin_min_mv` | tt | ≤ 60 mV | 55 | 5 mV | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_200mv` | `settle.rail_v` | tt | ≥ 0.75 V | 1.121 | 0.3708 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_200mv` | `settle.rail_v` | ss_cold | ≥ 0.75 V | 1.081 | 0.3307 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_200mv` | `settle.rail_v` | ff_hot | ≥ 0.75 V | 1.032 | 0.2817 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_typical` | `ready.ready` | tt | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_corners` | `ready.ready` | tt | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_corners` | `ready.ready` | ss_cold | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_corners` | `ready.ready` | ff_hot | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_within_300_periods` | `ready.ready_periods` | tt | ≤ 300 | 36 | 264 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_within_300_periods` | `ready.ready_periods` | ss_cold | ≤ 300 | 48 | 252 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_within_300_periods` | `ready.ready_periods` | ff_hot | ≤ 300 | 50 | 250 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_slow_ramp` | `ramp.ready` | tt | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_slow_ramp` | `ramp.ready` | ss_cold | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_slow_ramp` | `ramp.ready` | ff_hot | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `input_power_200mv` | `ready.pin_uw` | tt | ≤ 10 uW | 0.00519 | 9.995 uW | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise` | `detector.trip_rise_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.4809 at 0 C, 0.59 at 70 C | 0.0309 V | extracted detector |
| `detector_trip_rise` | `detector.trip_rise_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.476 at 0 C, 0.5767 at 70 C | 0.026 V | extracted detector |
| `detector_trip_rise` | `detector.trip_rise_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.482 at 0 C, 0.594 at 70 C | 0.03199 V | extracted detector |
| `detector_trip_rise_chain` | `ready.rail_at_ready_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.4954 at 0 C, 0.6118 at 70 C | 0.03823 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise_chain` | `ready.rail_at_ready_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.4978 at 0 C, 0.5941 at 70 C | 0.04784 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise_chain` | `ready.rail_at_ready_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.5216 at 0 C, 0.6204 at 70 C | 0.0296 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_hysteresis` | `detector.hyst_mv` | tt | ≥ 30 mV | 106.6 at 0 C, 133.2 at 70 C | 76.63 mV | extracted detector |
| `detector_hysteresis` | `detector.hyst_mv` | ss_cold | ≥ 30 mV | 111.4 at 0 C, 143.2 at 70 C | 81.43 mV | extracted detector |
| `detector_hysteresis` | `detector.hyst_mv` | ff_hot | ≥ 30 mV | 89.45 at 0 C, 103.1 at 70 C | 59.45 mV | extracted detector |
| `detector_trip_rise_mismatch` | `detector.trip_rise_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.5135 to 0.5429 (30 samples) | 0.06348 V | extracted detector |
| `detector_hysteresis_mismatch` | `detector.hyst_mv` | tt | ≥ 30 mV | 105.3 to 124.9 (30 samples) | 75.27 mV | extracted detector |
| `quiet_current_ready` | `quiet.iin_ready_na` | ff_hot | ≤ 100 nA | 2.25 | 97.75 nA | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `quiet_current_disabled` | `quiet.iin_disabled_na` | ff_hot | ≤ 100 nA | 2.25 | 97.75 nA | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_agreement` | `model.rail_error_pct` | tt | ≤ 10 % | 0.04731 | 9.953 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |

### Rows of the project

These rows are the project's own, in `signoff/ticstart.toml`, and after them those of each drawn block's configuration: `signoff/sbi_ring.toml` (`ring_alone_swing_80mv`, the drawn ring alone with its well diodes, buffer and pump), `signoff/detector.toml` (the six `trip_rise_fast_*` lines, the drawn detector alone on its fast ramps), `signoff/pump.toml` (`rail_open_*`), `signoff/clock_buffer.toml` (`edge_200mv_*`), `signoff/header.toml` (`drop_80mv*`) and `signoff/stop_gate.toml` (`g_peak_200mv_step*`).

| Row | Figure | Corner | Limit | Value | Margin | From |
|---|---|---|---|---|---|---|
| `ready_holds` | `ready.ready_held` | tt | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_holds` | `ready.ready_held` | ss_cold | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_holds` | `ready.ready_held` | ff_hot | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_300mv` | `ready.ready` | tt | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_300mv` | `ready.ready` | ss_cold | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_300mv` | `ready.ready` | ff_hot | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_within_300_periods_300mv` | `ready.ready_periods` | tt | ≤ 300 | 25 | 275 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_within_300_periods_300mv` | `ready.ready_periods` | ss_cold | ≤ 300 | 40 | 260 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_within_300_periods_300mv` | `ready.ready_periods` | ff_hot | ≤ 300 | 24 | 276 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise_chain_300mv` | `ready.rail_at_ready_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.5553 at 0 C, 0.6142 at 70 C | 0.03577 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise_chain_300mv` | `ready.rail_at_ready_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.5125 at 0 C, 0.5318 at 70 C | 0.06252 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise_chain_300mv` | `ready.rail_at_ready_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.5847 at 0 C, 0.6746 at 70 C | -0.02462 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_share_low_rail` | `ready.ready_share_low_rail` | tt | ≤ 0.5 | 0.1522 at 0 C, 0.2137 at 70 C | 0.2863 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_share_low_rail` | `ready.ready_share_low_rail` | ss_cold | ≤ 0.5 | 0.08401 at 0 C, 0.1246 at 70 C | 0.3754 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_share_low_rail` | `ready.ready_share_low_rail` | ff_hot | ≤ 0.5 | 0.2466 at 0 C, 0.3841 at 70 C | 0.1159 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_share_low_rail_300mv` | `ready.ready_share_low_rail` | tt | ≤ 0.5 | 0.1329 at 0 C, 0.178 at 70 C | 0.322 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_share_low_rail_300mv` | `ready.ready_share_low_rail` | ss_cold | ≤ 0.5 | 0.09611 at 0 C, 0.1166 at 70 C | 0.3834 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ready_share_low_rail_300mv` | `ready.ready_share_low_rail` | ff_hot | ≤ 0.5 | 0.1854 at 0 C, 0.2646 at 70 C | 0.2354 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_180mv` | `ready.ready` | tt | ≥ 1 | 1 at 0 C, 1 at 70 C | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_180mv` | `ready.ready` | ss_cold | ≥ 1 | 1 at 0 C, 1 at 70 C | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `startup_180mv` | `ready.ready` | ff_hot | ≥ 1 | 1 at 0 C, 1 at 70 C | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_200mv` | `ready.vddr_ripple_pct` | tt | ≤ 3 % | 0.5799 | 2.42 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_200mv` | `ready.vddr_ripple_pct` | ss_cold | ≤ 3 % | 0.8051 | 2.195 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_200mv` | `ready.vddr_ripple_pct` | ff_hot | ≤ 3 % | 0.482 | 2.518 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_80mv` | `ring80.vddr_ripple_pct` | tt | ≤ 3 % | 0.6084 at 0 C, 0.2726 at 70 C | 2.392 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_80mv` | `ring80.vddr_ripple_pct` | ss_cold | ≤ 3 % | 1.714 at 0 C, 0.7761 at 70 C | 1.286 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_80mv` | `ring80.vddr_ripple_pct` | ff_hot | ≤ 3 % | 0.003125 at 0 C, 0.002149 at 70 C | 2.997 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_80mv_mismatch_ss_cold` | `ring80.vddr_ripple_pct` | ss_cold | ≤ 3 % | 0.9425 to 2.301 (30 samples) | 0.6989 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `vddr_ripple_80mv_mismatch_ff_hot` | `ring80.vddr_ripple_pct` | ff_hot | ≤ 3 % | 0.003811 to 0.02102 (30 samples) | 2.979 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_300mv` | `settle.rail_v` | tt | ≥ 0.75 V | 1.728 | 0.978 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_300mv` | `settle.rail_v` | ss_cold | ≥ 0.75 V | 1.573 | 0.8226 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_300mv` | `settle.rail_v` | ff_hot | ≥ 0.75 V | 1.678 | 0.9284 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_swing_80mv_mismatch_ss_cold` | `ring80.swing_pct` | ss_cold | ≥ 60 % | 71.83 to 79.47 (30 samples) | 11.83 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_swing_80mv_mismatch_ff_hot` | `ring80.swing_pct` | ff_hot | ≥ 60 % | 65.9 to 73.56 (30 samples) | 5.901 % | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `detector_trip_rise_mismatch_cold` | `detector.trip_rise_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.4697 to 0.4991 (30 samples) | 0.0197 V | extracted detector |
| `detector_hysteresis_mismatch_cold` | `detector.hyst_mv` | tt | ≥ 30 mV | 98.23 to 117.6 (30 samples) | 68.23 mV | extracted detector |
| `detector_trip_rise_mismatch_hot` | `detector.trip_rise_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.5814 to 0.6115 (30 samples) | 0.0385 V | extracted detector |
| `detector_hysteresis_mismatch_hot` | `detector.hyst_mv` | ff_hot | ≥ 30 mV | 89.14 to 110.2 (30 samples) | 59.14 mV | extracted detector |
| `detector_trip_rise_pump_slope` | `detector.trip_rise_pump_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.4586 at 0 C, 0.6028 at 70 C | 0.008583 V | extracted detector |
| `detector_trip_rise_pump_slope` | `detector.trip_rise_pump_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.4923 at 0 C, 0.6001 at 70 C | 0.04234 V | extracted detector |
| `detector_trip_rise_pump_slope` | `detector.trip_rise_pump_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.5371 at 0 C, 0.5875 at 70 C | 0.06254 V | extracted detector |
| `detector_trip_rise_fast` | `detector.trip_rise_fast_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.7087 | -0.05871 V | extracted detector |
| `detector_trip_rise_fast_ss_cold_0c` | `detector_alone.trip_rise_fast_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.543 | 0.09301 V | extracted detector |
| `detector_trip_rise_fast_ss_cold_70c` | `detector_alone.trip_rise_fast_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.5566 | 0.09341 V | extracted detector |
| `detector_trip_rise_fast_tt_0c` | `detector_alone.trip_rise_fast_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.6094 | 0.04056 V | extracted detector |
| `detector_trip_rise_fast_tt_70c` | `detector_alone.trip_rise_fast_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.6421 | 0.007894 V | extracted detector |
| `detector_trip_rise_fast_ff_hot_0c` | `detector_alone.trip_rise_fast_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.6424 | 0.007586 V | extracted detector |
| `detector_trip_rise_fast_ff_hot_70c` | `detector_alone.trip_rise_fast_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.7096 | -0.05955 V | extracted detector |
| `detector_trip_rise_mismatch_ff_hot_0c` | `detector.trip_rise_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.4697 to 0.5005 (30 samples) | 0.0197 V | extracted detector |
| `detector_trip_rise_fast_mismatch` | `detector_alone.trip_rise_fast_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.6997 to 0.7192 (30 samples) | -0.06919 V | extracted detector |
| `detector_trip_rise_chain_mismatch` | `ready.rail_at_ready_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.6044 to 0.6255 (10 samples) | 0.02451 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `rail_load_detector_ss_cold` | `detector.idd_na` | ss_cold | ≤ 0.01 nA | 0.005794 | 0.004206 nA | extracted detector |
| `rail_load_detector_tt` | `detector.idd_na` | tt | ≤ 0.37 nA | 0.08914 | 0.2809 nA | extracted detector |
| `rail_load_detector_ff_hot` | `detector.idd_na` | ff_hot | ≤ 5.6 nA | 2.75 | 2.85 nA | extracted detector |
| `hiccup_second_cycle` | `hiccup.ready_cycles` | tt | ≥ 2 | 2 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_second_cycle` | `hiccup.ready_cycles` | ss_cold | ≥ 2 | 2 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_second_cycle` | `hiccup.ready_cycles` | ff_hot | ≥ 2 | 2 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_ready_low_rail` | `hiccup.ready_low_rail` | tt | ≤ 0 | 0 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_ready_low_rail` | `hiccup.ready_low_rail` | ss_cold | ≤ 0 | 0 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_ready_low_rail` | `hiccup.ready_low_rail` | ff_hot | ≤ 0 | 0 | 0 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_dip_margin` | `hiccup.hyst_margin_mv` | tt | ≥ 20 mV | 147.3 | 127.3 mV | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_dip_margin` | `hiccup.hyst_margin_mv` | ss_cold | ≥ 20 mV | 144.3 | 124.3 mV | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_dip_margin` | `hiccup.hyst_margin_mv` | ff_hot | ≥ 20 mV | 152 | 132 mV | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_ready_hold` | `hiccup.ready_hold_periods` | tt | ≥ 10 | 48.53 | 38.53 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_ready_hold` | `hiccup.ready_hold_periods` | ss_cold | ≥ 10 | 40.68 | 30.68 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_ready_hold` | `hiccup.ready_hold_periods` | ff_hot | ≥ 10 | 23.91 | 13.91 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_restart` | `hiccup.restart_periods` | tt | ≤ 30 | 0.08232 | 29.92 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_restart` | `hiccup.restart_periods` | ss_cold | ≤ 30 | 1.286 | 28.71 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `hiccup_restart` | `hiccup.restart_periods` | ff_hot | ≤ 30 | 0.5845 | 29.42 | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `park_current` (stretch) | `park.iin_park_na` | tt | ≤ 100 nA | 4.884 | 95.12 nA | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `park_current` (stretch) | `park.iin_park_na` | ss_cold | ≤ 100 nA | 0.3108 | 99.69 nA | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `park_current` (stretch) | `park.iin_park_na` | ff_hot | ≤ 100 nA | 251.8 | -151.8 nA | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `pump_settle_200mv_mismatch_ff_hot` | `settle.rail_v` | ff_hot | ≥ 0.75 V | 1.012 to 1.043 (10 samples) | 0.2616 V | extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_fit_pump` | `model.fit_pump_error_pct` | tt | ≤ 1 % | 0 | 1 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_fit_pump` | `model.fit_pump_error_pct` | ss_cold | ≤ 1 % | 0 | 1 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_fit_pump` | `model.fit_pump_error_pct` | ff_hot | ≤ 1 % | 0 | 1 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_agreement_corners` | `model.rail_error_pct` | ss_cold | ≤ 10 % | 2.2 | 7.8 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_agreement_corners` | `model.rail_error_pct` | ff_hot | ≤ 10 % | 0.2352 | 9.765 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_rise_5pf` | `model.rise_error_5pf_pct` | tt | ≤ 10 % | 6.102 | 3.898 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_rise_5pf` | `model.rise_error_5pf_pct` | ss_cold | ≤ 10 % | 3.064 | 6.936 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_rise_5pf` | `model.rise_error_5pf_pct` | ff_hot | ≤ 10 % | 6.075 | 3.925 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_rise_50pf` | `model.rise_error_50pf_pct` | tt | ≤ 10 % | 3.449 | 6.551 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_rise_50pf` | `model.rise_error_50pf_pct` | ss_cold | ≤ 10 % | 3.106 | 6.894 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_rise_50pf` | `model.rise_error_50pf_pct` | ff_hot | ≤ 10 % | 2.762 | 7.238 % | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_settle_200mv` | `model.rail_model_settled_v` | tt | ≥ 0.75 V | 1.122 | 0.372 V | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_settle_200mv` | `model.rail_model_settled_v` | ss_cold | ≥ 0.75 V | 1.087 | 0.3367 V | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `model_settle_200mv` | `model.rail_model_settled_v` | ff_hot | ≥ 0.75 V | 1.034 | 0.2841 V | model, fitted from extracted clock_buffer, detector, header, pump, sbi_ring, stop_gate |
| `ring_low_swing_50mv` (stretch) | `ring_low.swing_pct` | tt | ≥ 60 % | 67.78 at 0 C, 15.21 at 70 C | -44.79 % | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_swing_50mv` (stretch) | `ring_low.swing_pct` | ss_cold | ≥ 60 % | 0 at 0 C, 0 at 70 C | -60 % | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_swing_50mv` (stretch) | `ring_low.swing_pct` | ff_hot | ≥ 60 % | 68.15 at 0 C, 0 at 70 C | -60 % | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_swing_80mv` | `ring_low.swing_pct` | tt | ≥ 60 % | 96.7 at 0 C, 90.27 at 70 C | 30.27 % | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_swing_80mv` | `ring_low.swing_pct` | ss_cold | ≥ 60 % | 71.52 at 0 C, 81.92 at 70 C | 11.52 % | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_swing_80mv` | `ring_low.swing_pct` | ff_hot | ≥ 60 % | 96.59 at 0 C, 78.78 at 70 C | 18.78 % | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_startup` | `ready_low.ready` | tt | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_startup` | `ready_low.ready` | ss_cold | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_startup` | `ready_low.ready` | ff_hot | ≥ 1 | 1 | 0 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_ready_within_300_periods` | `ready_low.ready_periods` | tt | ≤ 300 | 27 | 273 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_ready_within_300_periods` | `ready_low.ready_periods` | ss_cold | ≤ 300 | 29 | 271 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_low_ready_within_300_periods` | `ready_low.ready_periods` | ff_hot | ≤ 300 | 31 | 269 | extracted clock_buffer, detector, header, pump, stop_gate, schematic of sbi_ring_low |
| `ring_alone_swing_80mv` | `ring_alone.swing_pct` | tt | ≥ 60 % | 95.4 at 0 C, 87.26 at 70 C | 27.26 % | extracted sbi_ring |
| `ring_alone_swing_80mv` | `ring_alone.swing_pct` | ss_cold | ≥ 60 % | 75.87 at 0 C, 80.05 at 70 C | 15.87 % | extracted sbi_ring |
| `ring_alone_swing_80mv` | `ring_alone.swing_pct` | ff_hot | ≥ 60 % | 93.84 at 0 C, 71.32 at 70 C | 11.32 % | extracted sbi_ring |
| `trip_rise_fast_tt_0c` | `detector_alone.trip_rise_fast_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.6094 | 0.04056 V | extracted detector |
| `trip_rise_fast_tt_70c` | `detector_alone.trip_rise_fast_v` | tt | ≥ 0.45 and ≤ 0.65 V | 0.6421 | 0.007894 V | extracted detector |
| `trip_rise_fast_ss_cold_0c` | `detector_alone.trip_rise_fast_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.543 | 0.09301 V | extracted detector |
| `trip_rise_fast_ss_cold_70c` | `detector_alone.trip_rise_fast_v` | ss_cold | ≥ 0.45 and ≤ 0.65 V | 0.5566 | 0.09341 V | extracted detector |
| `trip_rise_fast_ff_hot_0c` | `detector_alone.trip_rise_fast_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.6424 | 0.007586 V | extracted detector |
| `trip_rise_fast_ff_hot_70c` | `detector_alone.trip_rise_fast_v` | ff_hot | ≥ 0.45 and ≤ 0.65 V | 0.7096 | -0.05955 V | extracted detector |
| `rail_open_tt` | `pump_alone.rail_open_v` | tt | ≥ 0.95 V | 1.156 | 0.2065 V | extracted pump |
| `rail_open_ss_cold` | `pump_alone.rail_open_v` | ss_cold | ≥ 0.95 V | 1.164 | 0.2138 V | extracted pump |
| `rail_open_ff_hot` | `pump_alone.rail_open_v` | ff_hot | ≥ 0.95 V | 1.135 | 0.1851 V | extracted pump |
| `edge_200mv_tt` | `buffer_alone.edge_pct` | tt | ≤ 10 % | 2.224 | 7.776 % | extracted clock_buffer |
| `edge_200mv_ss_cold` | `buffer_alone.edge_pct` | ss_cold | ≤ 10 % | 3.062 | 6.938 % | extracted clock_buffer |
| `edge_200mv_ff_hot` | `buffer_alone.edge_pct` | ff_hot | ≤ 10 % | 4.614 | 5.386 % | extracted clock_buffer |
| `drop_80mv` | `header_alone.drop_pct` | tt | ≤ 3 % | 0.9298 | 2.07 % | extracted header |
| `drop_80mv` | `header_alone.drop_pct` | ss_cold | ≤ 3 % | 2.515 | 0.4854 % | extracted header |
| `drop_80mv` | `header_alone.drop_pct` | ff_hot | ≤ 3 % | 0.8213 | 2.179 % | extracted header |
| `drop_80mv_0c_70c` | `header_alone.drop_pct` | tt | ≤ 3 % | 0.8206 at 0 C, 1.284 at 70 C | 1.716 % | extracted header |
| `drop_80mv_0c_70c` | `header_alone.drop_pct` | ss_cold | ≤ 3 % | 2.515 at 0 C, 2.668 at 70 C | 0.3317 % | extracted header |
| `drop_80mv_0c_70c` | `header_alone.drop_pct` | ff_hot | ≤ 3 % | 0.3663 at 0 C, 0.8213 at 70 C | 2.179 % | extracted header |
| `g_peak_200mv_step` | `stop_gate_alone.g_peak_mv` | tt | ≤ 30 mV | 5.899 | 24.1 mV | extracted stop_gate |
| `g_peak_200mv_step` | `stop_gate_alone.g_peak_mv` | ss_cold | ≤ 30 mV | 2.666 | 27.33 mV | extracted stop_gate |
| `g_peak_200mv_step` | `stop_gate_alone.g_peak_mv` | ff_hot | ≤ 30 mV | 22.49 | 7.512 mV | extracted stop_gate |
| `g_peak_200mv_step_0c_70c` | `stop_gate_alone.g_peak_mv` | tt | ≤ 30 mV | 4.089 at 0 C, 11.43 at 70 C | 18.57 mV | extracted stop_gate |
| `g_peak_200mv_step_0c_70c` | `stop_gate_alone.g_peak_mv` | ss_cold | ≤ 30 mV | 2.666 at 0 C, 5.906 at 70 C | 24.09 mV | extracted stop_gate |
| `g_peak_200mv_step_0c_70c` | `stop_gate_alone.g_peak_mv` | ff_hot | ≤ 30 mV | 7.467 at 0 C, 22.49 at 70 C | 7.512 mV | extracted stop_gate |

The CI run ended SIGNOFF OPEN for `ticstart` and `detector`, because their open items are on `signoff/pending`. Among them are the rows with a negative margin above, all at ff_hot, 70 C: `detector_trip_rise_fast`, `detector_trip_rise_fast_ff_hot_70c`, `detector_trip_rise_fast_mismatch`, `detector_trip_rise_chain_300mv` and the detector's own `trip_rise_fast_ff_hot_70c`, recorded as out of reach after attempts 5 to 7 (`doc/attempts/`), and the stretch rows `park_current` and `ring_low_swing_50mv`. The drawn ring and the drawn detector passed with zero Magic and KLayout DRC errors and an LVS match.

## Measured figures outside CI

The figures in the rest of this page come from `signoff sim` runs of the same benches, outside CI, unless a figure names the CI run. Every run was made again on commit 303cd1f, the CI run's own, with every block of the first chain extracted: the plot runs (`swing_*`, `startup_*`, `detector_*`) and the model record by `make plots`, and the others (`floor_*`, `ready300_*`, `skew_*`, `schematic_*`, `stage_dc`, `stage_mismatch_*`) by `make sheet-runs`, into `build/sheet/` and `build/record/`. Each run is named in parentheses and listed with its options under "Runs".

### Lowest input for READY

The `ready` bench was run with `--at vdd=...` from 120 to 200 mV in 10 mV steps at each corner's own temperature (`floor_CORNER`, commit 303cd1f, every block extracted), so each floor below is known to 10 mV. A level counts when READY rises within the bench's record, which ends 330 probe periods after the input step. The project's row `startup_180mv` holds READY from 180 mV at every corner, at 0 and 70 C, in CI.

| Corner | READY rises from | Not at | Periods to READY at the floor | RAIL at the end of the record one step lower |
|---|---|---|---|---|
| tt, 27 C | 140 mV | 130 mV | 81 | 0.512 V |
| ss_cold, 0 C | 150 mV | 140 mV | 82 | 0.463 V |
| ff_hot, 70 C | 170 mV | 160 mV | 95 | 0.594 V |

Below the floor at tt and ss_cold RAIL is still rising at the end of the record, so a longer wait would start the chain a little lower. At ff_hot the floor is set by the clock's swing, which the bench prints as `clk_swing_pct`: 66.9 % of VIN at 130 mV, 80.4 % at 140 mV, 90.2 % at 160 mV, 92.0 % at 170 mV and 95.7 % at 200 mV. At 160 mV RAIL settles at 0.594 V, just under the detector's slow trip there, and at 120 mV it never reaches 0.1 V, so that run prints no figures. With the first buffer the floor at ff_hot was 190 mV (CLK's low level 32 mV at 180 mV); the failures log and the design review (R4) give the cause and the three buffer designs tried.

### Input power

At 80 mV the figure is the mean VIN power over the last five ring periods of `ring80` (`pin_nw`), with the ring, buffer and pump running and RAIL still low. At 200 and 300 mV it is `ready`'s `pin_uw`, the mean VIN power from the input step to READY. The specification's limit is 10 uW at 200 mV, typical, 27 C.

| VIN | tt, 27 C | ss_cold, 0 C | ff_hot, 70 C | Runs |
|---|---|---|---|---|
| 80 mV | 0.201 nW | 0.0049 nW | 6.93 nW | `swing_tt`, `swing_ss_cold`, `swing_ff_hot` |
| 200 mV | 5.19 nW | 0.273 nW | 106 nW | `startup_tt`, `startup_ss_cold`, `startup_ff_hot` |
| 300 mV | 102 nW | 10.2 nW | 756 nW | `ready300_tt`, `ready300_ss_cold`, `ready300_ff_hot` |

The power rises steeply with VIN, mostly with the ring's frequency, because it charges the ring, the buffer and the pump's flying capacitors once a period. At tt the ring runs at 0.55 kHz at 80 mV, 9.2 kHz at 200 mV and 109 kHz at 300 mV (period probes of the same runs, commit 303cd1f, every block extracted).

### Start-up at 300 mV

At 300 mV READY rises after 25 (tt, 27 C), 40 (ss_cold, 0 C) and 24 (ff_hot, 70 C) ring periods (`ready_within_300_periods_300mv`). The rows at 0 and 70 C put RAIL at READY at 0.555 and 0.614 V (tt), 0.513 and 0.532 V (ss) and 0.585 and 0.675 V (ff) (`detector_trip_rise_chain_300mv`, CI run of 303cd1f, every block extracted). Only ff at 70 C lies above the trip window: there the pump raises RAIL at about 13 V/ms, and the detector's decision lags its 0.59 V slow trip by about 0.08 V. That row is recorded as out of reach with the detector's fast-ramp rows (see the detector's error budget below).

## Averaged model and the 1 nF record

The averaged model (`models/ticstart_avg.va`, described in the README) replaces the ring by its frequency f(VIN, T) and the pump by a ladder of five averaged stages, whose lift and resistance follow that frequency, with the flying capacitors' charge on the inner nodes and a resistance that grows with each stage's drop. The `model` bench fits it at each corner from block runs on transistors (every drawn block extracted). It then compares it with the stop-open chain on transistors after a 200 mV step, 200 ring periods after the step with 5 pF on RAIL, and along the rise from 0.30 to 0.75 V with 5 pF and with a 50 pF store. The figures below are model figures unless the line says transistors, from `make record` on commit 303cd1f (the `model` bench of `signoff/ticstart.toml` at each corner, with every block of the chain extracted).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ring period at 200 mV, transistors (us, period probe of `ready`, CI) | 108.1 | 1630 | 8.40 |
| RAIL 200 periods after the step, transistors (V) | 1.115 | 1.014 | 1.024 |
| RAIL 200 periods after the step, model (V) | 1.115 | 0.992 | 1.026 |
| Model against transistors (`rail_error_pct`, %) | 0.05 | 2.20 | 0.24 |
| Worst time to a level of 0.30 to 0.75 V, model against transistors, 5 pF (`rise_error_5pf_pct`, %) | 6.1 | 3.1 | 6.1 |
| The same with a 50 pF store (`rise_error_50pf_pct`, %) | 3.4 | 3.1 | 2.8 |
| 50 pF store: time from the step to 0.75 V, transistors (ms) | 27.39 | 618.1 | 2.526 |
| Fitted open-circuit rail at 200 mV (V) | 1.148 | 1.154 | 1.089 |
| Fitted output resistance at 200 mV and a small drop (Gohm) | 0.235 | 9.21 | 0.0171 |
| Settled RAIL with the detector and 5 pF (`rail_model_settled_v`, V) | 1.122 | 1.087 | 1.034 |
| 1 nF store: time from the 200 mV step to 0.75 V (`record_t075_ms`, ms) | 467.2 | 10552 | 43.2 |
| 1 nF store: the same in ring periods (periods) | 4320 | 6470 | 5140 |
| 1 nF store: settled RAIL (`record_rail_v`, V) | 1.122 | 1.087 | 1.034 |
| CPU of the model's 1 nF record (s) | 0.17 | 0.19 | 0.20 |
| CPU of the 200-period transistor run on 5 pF (s) | 72.0 | 62.9 | 52.8 |
| CPU of the transistor run on 50 pF to 0.75 V (s) | 70.9 | 101.9 | 74.5 |

The locked row `model_agreement` holds the typical corner to 10 %, and the project's `model_agreement_corners` holds ss_cold and ff_hot to the same limit. `model_rise_5pf` and `model_rise_50pf` hold both rise figures to 10 % at every corner. The model's own settled rail (`model_settle_200mv`, at least 0.75 V at every corner) comes from the fitted pump and rail loads alone, so a pump fault moves it (the planted `pump_clock_phase` fault in `signoff/ticstart.toml`).

The 50 pF store is the closest transistor check of the 1 nF record. There the pump's resistance sets the rise, as it does with 1 nF, and the model reaches 0.75 V within 2.8 % of the chain's time at every corner (2.3, 0.9 and 2.8 % at tt, ss_cold and ff_hot). With 1 nF the chain would need 4300 to 6500 ring periods to reach 0.75 V. On transistors that record would cost about 0.34 s of CPU a period at tt (72.0 s for 210 periods, one thread), about 25 minutes, against 0.17 s for the model. At ss_cold the store reaches 0.75 V only after 10.6 s, which is the start-up time that the chip sees at 0 C on the slow corner with a 200 mV input. The settled rail is the same as with 5 pF, because the store adds no load.

With VIN held at 0 the model's rail stays at 0 V at every corner (`rail_model_zero_input_mv`, 0 in each run), since every term of the model vanishes at zero input. The record counts its time from the step.

## Low-input ring variant

`ticstart_low` is the same chain with a second ring, `sbi_ring_low`, whose stages use longer channels (nfet 40/1.25, pfet 18/3.5) for more gain at 50 mV. It clocks the same buffer and pump and uses the same detector, header and stop gate. It is not drawn, so its ring is a schematic, with well diodes and wire loads estimated from a 17 um stage, and every other block is extracted from its drawing. The figures come from the CI run of 303cd1f.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Swing at 50 mV, 0 and 70 C (`ring_low_swing_50mv`, stretch) | ≥ 60 % | 67.78, 15.21 | stopped, stopped | 68.15, stopped |
| Swing at 80 mV, 0 and 70 C (`ring_low_swing_80mv`) | ≥ 60 % | 96.70, 90.27 | 71.52, 81.92 | 96.59, 78.78 |
| READY after a 200 mV step (`ring_low_startup`) | ≥ 1 | 1 | 1 | 1 |
| Periods from the step to READY (`ring_low_ready_within_300_periods`) | ≤ 300 | 27 | 29 | 31 |
| RAIL at READY (V, printed) | | 0.546 | 0.494 | 0.614 |

The 50 mV aim is met at 0 C at tt and ff_hot only. At 70 C a stage's peak gain at 50 mV is near one, and the longer channels that would raise it slow the ring at 200 mV beyond the period (about 21 us at ff_hot, 70 C) at which the pump still feeds the detector's current near its trip. That row is a stretch row, gates nothing, and stays on the pending list with these figures.

## Area

Every block of the first chain is drawn. The areas below are signoff's area figures of each block's own configuration (`signoff run signoff/BLOCK.toml`), which give the drawn cell's bounding box, and `tools/area.py` prints both tables from the reports:

```
python3 tools/area.py circuits/*.spice --report BLOCK=build/signoff/BLOCK/report.json ... \
  --budget ring=sbi_ring:0.007 --budget pump=pump:0.01 \
  --budget "buffer and header=clock_buffer+header:0.01" --budget "rest of the chain=detector+stop_gate:0.002"
```

The transistor and MIM columns are the devices' own areas from the netlists (gates with their drain and source areas, and MIM plates), so the difference to the drawn area is wells, taps, spacing and wiring.

| Block | Cell | Transistors (um2) | MIM (um2) | Area (um2) | Source |
|---|---|---|---|---|---|
| xheader | header | 80 | 493 | 1359.6 | drawn |
| xring | sbi_ring | 915 | 0 | 4064.5 | drawn |
| xbuffer | clock_buffer | 651 | 0 | 1780.3 | drawn |
| xpump | pump | 224 | 9797 | 12252.2 | drawn |
| xdetector | detector | 260 | 1340 | 6028.1 | drawn |
| xstop | stop_gate | 27 | 156 | 414.9 | drawn |
| total | ticstart |  |  | 25900 | drawn |

Against the area budget of the architecture (ticstart architecture, Budgets):

| Budget | Cells | Area (mm2) | Share (mm2) | Of the share |
|---|---|---|---|---|
| ring | sbi_ring | 0.0041 | 0.007 | 58 % |
| pump | pump | 0.0123 | 0.01 | 123 % |
| buffer and header | clock_buffer, header | 0.0031 | 0.01 | 31 % |
| rest of the chain | detector, stop_gate | 0.0064 | 0.002 | 322 % |

Before the drawing, the netlists estimated the header at 10080 um2, the buffer at 354 um2 (its first design), the pump at 10146 um2 and the stop gate at 183 um2, 30856 um2 in all with the drawn ring and detector. The header shrank most, because its store went from 20 pF to one 1 pF unit once the VDDR ripple showed that the store does not set it (see the header below). The pump's MIM, 9797 um2 for ten 2 pF capacitors of four units each, is within the budget's 0.01 mm2 of MIM, but the drawn block with its switches, wells and the spacing between the units is 23 % over it. The detector and stop gate are over their share three times, mostly the detector's 300 fF leg MIMs and the deep n-well around its divider. Both are on the pending list.

## Error budget

### Ring

The ring starts where one stage's gain at its switching point is above 1/cos(pi/11) = 1.042. That gain is the start-up gain, and it falls as the switching point Vm moves away from VIN/2. The `stage_dc` bench sweeps one self-bias inverter stage at VIN = 80 mV, with its feedback inverter and its own well diodes, and prints Vm, its offset from VIN/2 and the gain at Vm (`datasheet/datasheet.toml`). At tt, 0 and 27 C, the wells' feedback makes the transfer step within one 10 uV point of the sweep, so the printed gain (1652 at 0 C, 1433 at 27 C) only says that it is 1000 or more. Each share below is a difference between named runs, taken along the path to the two worst cases, ss_cold at 0 C and ff_hot at 70 C. The ss_cold and ff_hot runs at 27 C keep their corners' R and C.

| Share | Runs | Vm (mV) | Gain at Vm | Gain lost (dB) | Swing at 80 mV (%) |
|---|---|---|---|---|---|
| Nominal, tt, 27 C | `stage_dc`, `swing_tt` | 37.46 | 1000 or more | | 93.46 |
| Skew, ss against tt, 27 C | `stage_dc`, `skew_ss_cold` | 24.39 (-13.08) | 2.30 | 52.8 or more | 80.46 (-13.00) |
| Skew, ff against tt, 27 C | `stage_dc`, `skew_ff_hot` | 50.15 (+12.68) | 2.74 | 51.2 or more | 87.99 (-5.47) |
| Temperature, ss, 27 to 0 C | `stage_dc`, `swing_ss_cold` | 20.27 (-4.12) | 1.99 | 1.23 | 75.83 (-4.63) |
| Temperature, ff, 27 to 70 C | `stage_dc`, `swing_ff_hot` | 54.39 (+4.24) | 1.69 | 4.18 | 71.06 (-16.93) |
| Mismatch, ss_cold, 0 C, 30 samples | `stage_mismatch_ss_cold`, CI `ring_swing_80mv_mismatch_ss_cold` | sigma 0.84 | 1.73 least | 1.23 | 71.83 least (-4.00) |
| Mismatch, ff_hot, 70 C, 30 samples | `stage_mismatch_ff_hot`, CI `ring_swing_80mv_mismatch_ff_hot` | sigma 0.73 | 1.59 least | 0.54 | 65.90 least (-5.16) |
| Extraction, ss_cold, 0 C | `schematic_ss_cold`, `swing_ss_cold` | not run on one stage | | | 75.83 against 74.34 on the schematic (+1.49) |
| Extraction, ff_hot, 70 C | `schematic_ff_hot`, `swing_ff_hot` | not run on one stage | | | 71.06 against 71.94 on the schematic (-0.88) |

What is left at the worst sample is 4.4 dB of gain above 1.042 at ss_cold, 0 C, and 3.7 dB at ff_hot, 70 C, and 5.9 points of swing above the 60 % limit at ff_hot, 70 C (65.90 %, CI run of 303cd1f). The swing shares along one path add up to the CI run's least sample, since each share is taken from the end of the one before. The swings are from `swing_*`, `skew_*` and `schematic_*` on commit 303cd1f, with every block of the chain extracted (the schematic runs with every block as its schematic), and the least mismatch samples from the CI run. Extraction is already inside the other shares, and its own rows compare the schematic chain with the extracted one at the same case: at ss_cold, 0 C the extracted chain swings 1.5 points more, at ff_hot, 70 C 0.9 points less. Note that the drawn ring splits each main nfet into twelve fingers of 3.5 um where the schematic has three of 14 um, so extraction also moves those devices into another model bin. Against the first buffer (CI run of 31be2ba) the ring's swing at 80 mV fell by up to 2.8 points under mismatch at ff_hot, 70 C, because the new buffer's first stage is a little larger.

The other temperatures move Vm as well. At tt it sits at 35.09 mV at 0 C and 41.45 mV at 70 C, where the gain falls to 7.6 and the swing (87.20 %, CI run of 303cd1f) loses 6.26 points against 27 C. At ss 70 C Vm is 30.41 mV and the gain 2.25, and at ff 0 C 46.56 mV and 3.92. Mismatch at tt, 27 C spreads Vm by a sigma of 1.95 mV (33.07 to 40.83 mV over 30 samples, `stage_dc`), and every sample keeps a gain of 1000 or more.

Skew takes most of the gain. The first budget (ticstart architecture, Budgets) gave each share a part of a 15 mV window of Vm, but skew alone moves Vm by 13 mV at 27 C, and at ss_cold, 0 C it sits 19.7 mV under VIN/2. The stage still holds a gain of 1.7 or more there, because the feedback inverter biases the weak device's well forward and pulls Vm back toward the middle (fb sits at 6.7 mV at ss_cold, 0 C, and at 70.9 mV at ff_hot, 70 C). The skew shares are ss and ff against tt. At sf and fs the stage's gain at its switching point at 80 mV is under 1.042, so the ring does not start there.

### Detector

The window of 0.45 to 0.65 V is shared out as corners 40 mV, temperature over 0 to 70 C 10 mV, 3-sigma mismatch 90 mV and RAIL slope 20 mV, with 20 mV of margin at each end, out of which extraction is taken (ticstart architecture, Budgets). Each share below is measured on the drawn detector, extracted, except the extraction share itself, which compares the drawn detector with its own schematic (same trims and well diodes).

| Share | Budget | Measured | Case and run |
|---|---|---|---|
| Corners | 40 mV | 6 mV at 0 C, 17 mV at 70 C | slow-ramp trip, tt against ss_cold against ff_hot at the same temperature: 0.481, 0.476, 0.482 V at 0 C and 0.590, 0.577, 0.594 V at 70 C (`detector`, commit 64c00c7) |
| Temperature, 0 to 70 C | 10 mV | 101 to 112 mV | slow-ramp trip at each corner, same runs |
| Mismatch, 3 sigma | 90 mV | plus and minus 21 to 22 mV (sigma 7.0 to 7.3 mV) | 30 samples, slow ramp (`detector_trip_rise_mismatch_cold`, `detector_trip_rise_mismatch_ff_hot_0c`, `detector_trip_rise_mismatch_hot`, CI run of 31be2ba) |
| RAIL slope | 20 mV | up to 160 mV | fast ramp against slow ramp at each corner and temperature, worst at ff_hot, 0 C: 0.642 V at 4 V/ms against 0.482 V (`detector_alone` and `detector`, commit 64c00c7) |
| Extraction | out of the margins | +28 mV | fast trip at ff_hot, 70 C, 25.6 V/ms: 0.710 V extracted against 0.681 V on the schematic (`signoff sim signoff/detector.toml detector_alone --corner ff_hot`, with and without `--schematic`, commit 64c00c7); +20 to +34 mV at the other corners and temperatures |

Corners and mismatch fit their shares. Temperature and slope do not. The trip is set by a sink on the 3/8 tap against four mirrored copies of the leakage of zero-drive nfets, and that leakage grows about 470 times from ss, 0 C to ff, 70 C, far faster than the sink's current at a fixed tap voltage, so the trip rises 1.5 mV/K. That same leakage is what lets the detector follow the fast ramps at 70 C: the fast ramp at each corner is twice the fastest RAIL slope of that corner's 300 mV start-up at the same temperature, up to 25.6 V/ms at ff_hot, 70 C, and the decision needs the sense node to fall a pfet threshold under the sink's excess current. The device pairs that hold the corners and 0 to 70 C within 50 mV (a search of the kit's nfet_01v8_lvt over seven widths and seven lengths at 0, 27 and 70 C) share the sink's temperature dependence, and with the 10 pA allowed at ss_cold they give under 0.5 nA at ff_hot, 70 C, where the decision would lag by more than 0.2 V. The configuration gives the bound at `detector_trip_rise_fast`, and `doc/attempts/` the designs tried. What is left at 70 C is the slow trip (0.59 V) plus the lag: the fast rows miss at ff_hot, 70 C, and the other corners keep 8 mV or more under 0.65 V.

The slope rows read "twice the fastest slope of that corner's 300 mV start-up over 0 and 70 C" for each temperature, since at 0 C no corner's start-up rises as fast as at 70 C. Read as one slope for both temperatures, the cold cases would be 3.2 V/ms at ss, 0 C, 10.9 V/ms at tt, 0 C and 25.6 V/ms at ff, 0 C, where the detector trips at 0.75 to 0.78 V (schematic before the drawing, private bench); that reading is on the pending list.

The detector has no self-biased reference and no loop: the references are nfets at zero gate drive, and the mirror is a plain pfet diode, so there is no start-up state to show. READY stays at most 0.38 of RAIL while RAIL is 0.1 to 0.42 V, before the trip (`ready_share_low_rail`, ff_hot, 70 C, 200 mV, CI run of 303cd1f).

### Extraction of each drawn block

Each drawn block's own row, on its own bench, extracted (`signoff run signoff/BLOCK.toml`, CI run of 303cd1f) against its schematic (`signoff sim signoff/BLOCK.toml BENCH --schematic --corner CORNER`, run on the same circuits outside CI), at the corner and temperature where the extracted block is nearest its limit. The schematic is the block's device netlist with the well diodes of its drawing beside it, so the difference is what Magic's wiring capacitance and the drawn devices add.

| Block | Row and limit | Worst case | Extracted | Schematic | Extraction share |
|---|---|---|---|---|---|
| Ring | `ring_alone_swing_80mv`, at least 60 % | ff_hot, 70 C | 71.32 % | 72.21 % | -0.89 points |
| Detector | `trip_rise_fast_ff_hot_70c`, 0.45 to 0.65 V | ff_hot, 70 C, 25.6 V/ms | 0.710 V | 0.681 V | +28 mV (commit 64c00c7) |
| Pump | `rail_open_ff_hot`, at least 0.95 V | ff_hot, 70 C | 1.1351 V | 1.1377 V | -2.6 mV |
| Clock buffer | `edge_200mv_ff_hot`, at most 10 % | ff_hot, 70 C | 4.61 % | 4.40 % | +0.21 points |
| Header | `drop_80mv_0c_70c`, at most 3 % | ss_cold, 70 C | 2.668 % | 2.659 % | +0.009 points |
| Stop gate | `g_peak_200mv_step`, at most 30 mV | ff_hot, 70 C | 22.49 mV | 23.57 mV | -1.08 mV |

For the pump, buffer, header and stop gate, extraction moves the block's own row by less than a tenth of its margin. The ring's and the detector's shares are in their own budgets above. In the whole chain the figures moved more between the two CI runs, but mostly through the buffer's redesign: `pump_settle_200mv` at ff_hot reads 1.032 V with all six blocks extracted and the new buffer (CI run of 303cd1f) against 0.991 V with only the ring and detector extracted and the first buffer (CI run of 31be2ba), and the buffer alone gives the chain's clock 95.7 % of VDDR at ff_hot, 200 mV, in `ready`.

## Plots

`make plots` runs the benches below into `build/sheet/` and `build/record/` and then `tools/plots.py`, which draws the PNGs in `doc/plots/` from the run folders. The drawn blocks' pictures are `doc/BLOCK.png` (`make picture`).

![Swing against VIN](plots/ring_swing.png)

The swing of the stage that drives the buffer against VIN, at each corner's temperature (`swing_tt`, `swing_ss_cold`, `swing_ff_hot`). At 50 and 60 mV the ring does not start at ss_cold, 0 C or at ff_hot, 70 C. At tt, 27 C it swings 78 % at 60 mV and 50 % at 50 mV, and at 70 mV it swings 88 % at tt and 41 % at ff_hot, 70 C, and does not run at ss_cold, 0 C (`swing_*`, commit 303cd1f, every block extracted). From about 120 mV the node swings a little beyond its supply, so the swing reads over 100 %.

![RAIL and READY in the start-up](plots/startup.png)

RAIL and READY after the 200 mV input step, in ring periods from the period probe, at each corner's temperature (`startup_tt`, `startup_ss_cold`, `startup_ff_hot`, commit 303cd1f, every block extracted). The shaded band is the trip window. There is no main converter on this bench, so RAIL sags after READY once the ring has stopped. At ff_hot it passes the falling trip about 22 periods after READY rose, READY falls and the ring restarts, which is the hiccup that the `hiccup` rows judge. Before the trip READY stays under 0.05 V at every corner (dotted: the 0.225 V floor).

![Detector trip](plots/detector_trip.png)

The detector's rising trip against temperature on the slow ramp (left), and against RAIL's slope at each corner's own temperature (right: the slow ramp's 0.035 V/s, and the 0.1 V/ms and 25 V/ms ramps into 5 pF) (`detector_tt`, `detector_ss_cold`, `detector_ff_hot`, the drawn detector extracted, commit 303cd1f). The trip drifts about 1.5 mV/K, and the corners agree within 17 mV. Only ff_hot's pump reaches 25 V/ms, where the trip is 0.709 V, the out-of-reach row; the other corners' fast rows use their own slopes (at most 10.9 V/ms at tt and 3.2 V/ms at ss, both at 70 C), and the README gives those trips for the drawn detector.

![Model against transistors](plots/model.png)

RAIL of the averaged model (dashed) against the stop-open chain on transistors (solid) after the 200 mV step with 5 pF, up to 200 ring periods, at each corner (`build/record/CORNER`, commit 303cd1f). The time axis is logarithmic, because the corners' rings run three decades apart. The model's largest leads on the rise are 6.10 % at 0.60 V at tt and 6.08 % at 0.65 V at ff_hot, just past the detector's trip, and the two rails meet within 2.2 % at the compared moment.

![1 nF record](plots/record.png)

The model charging a 1 nF store from the 200 mV step at each corner (`build/record/CORNER`, commit 303cd1f). The dashed line is 0.75 V, which the store passes after 43 ms (ff_hot), 0.47 s (tt) and 10.6 s (ss_cold). These are model figures; the nearest transistor run is the 50 pF store above.

![Drawn detector](detector.png)

The drawn detector (`make picture`, from `layout/detector.py`): the eight divider units at a pitch of 14.35 um in one deep n-well, the leg MIMs in a row with a dummy at each end and the trims above them, and the comparator row with the mirror, its copies and the references. 142.3 by 42.4 um.

![Drawn pump](pump.png)

The drawn pump (`layout/pump.py`): the five stages at a pitch of 33.1 um, each flying capacitor as four MIM units, the CLK capacitors in a row above the switch strip and the CLKB ones below it, each row on one bottom plate. Each stage's nfets sit in a p-well over a deep n-well on the stage's input, and its pfets in an n-well on its output. 164.9 by 74.3 um.

![Drawn clock buffer](clock_buffer.png)

The drawn clock buffer (`layout/clock_buffer.py`): the CLKB chain right of the centre line and the CLK chain its mirror image, every nfet in one isolated p-well on VDDR, and the eight pfet n-wells above it, each on the other chain's node of its stage. 85.8 by 20.7 um.

![Drawn header](header.png)

The drawn header (`layout/header.py`): the pass pfet's two 45 um fingers in an n-well on VSS beside the 1 pF store unit. 29.3 by 46.4 um.

![Drawn stop gate](stop_gate.png)

The drawn stop gate (`layout/stop_gate.py`): the two long pfets in one n-well on RAIL with a tap at each end, the NAND's nfets and the hold nfet below them, and the clamp MIM beside G. 24.8 by 16.7 um.

![Drawn ring](sbi_ring.png)

The drawn ring (`make picture`, from `layout/sbi_ring.py`): eleven stages at a pitch of 17.6 um, each in its own deep n-well with its n-well ring, and the return wire past every stage. 190.5 by 21.3 um.

## Runs

Every run is `signoff sim CONFIG BENCH ... --out build/sheet/NAME` from the project's root, with the drawn blocks built by `make layout` and the model by `make models`. `make plot-runs` and `make sheet-runs` make the runs in `build/sheet/`, and `make record` the model runs in `build/record/CORNER`. A name with CORNER stands for one run a corner with `--corner CORNER`, and T for that corner's own temperature (27, 0 or 70 C). `datasheet/datasheet.toml` includes `signoff/ticstart.toml` and adds the `stage_dc` bench with two stretch rows that only print. Each run's deck, log and records stay in its folder.

| Name | Configuration | Bench | Corners | Options |
|---|---|---|---|---|
| `swing_CORNER` | `datasheet/datasheet.toml` | `ring80` | tt, ss_cold, ff_hot | `--samples 0 --at vdd=0.05,0.06,0.07,0.08,0.1,0.12,0.15 --at temp=T` |
| `startup_CORNER` | `datasheet/datasheet.toml` | `ready` | tt, ss_cold, ff_hot | `--samples 0 --at vdd=0.2 --at temp=T` |
| `detector_CORNER` | `datasheet/datasheet.toml` | `detector` | tt, ss_cold, ff_hot | `--samples 0 --at temp=0,10,20,27,35,45,55,70` |
| `floor_CORNER` | `datasheet/datasheet.toml` | `ready` | tt, ss_cold, ff_hot | `--samples 0 --at vdd=0.12,0.13,...,0.2 --at temp=T` |
| `ready300_CORNER` | `datasheet/datasheet.toml` | `ready` | tt, ss_cold, ff_hot | `--samples 0 --at vdd=0.3 --at temp=0,27,70` |
| `skew_CORNER` | `datasheet/datasheet.toml` | `ring80` | tt, ss_cold, ff_hot | `--samples 0 --at vdd=0.08 --at temp=27` |
| `schematic_CORNER` | `datasheet/datasheet.toml` | `ring80` | tt, ss_cold, ff_hot | `--schematic --samples 0 --at vdd=0.08 --at temp=0,27,70` |
| `stage_dc` | `datasheet/datasheet.toml` | `stage_dc` | the rows' own | none, which runs 0, 27 and 70 C at each corner and 30 samples at tt, 27 C |
| `stage_mismatch_ss_cold` | `datasheet/datasheet.toml` | `stage_dc` | ss_cold | `--at vdd=0.08 --at temp=0` (30 samples) |
| `stage_mismatch_ff_hot` | `datasheet/datasheet.toml` | `stage_dc` | ff_hot | `--at vdd=0.08 --at temp=70` (30 samples) |
| `build/record/CORNER` | `signoff/ticstart.toml` | `model` | tt, ss_cold, ff_hot | `-j 3` (`make record`) |
