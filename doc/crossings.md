# Crossings of the ranges

The specification's ranges are VIN of 80 to 300 mV, 0 to 70 C, and the kit's process, resistor and capacitor corners. The rows of `signoff/ticstart.toml` run three corners: tt (27 C), ss_cold (ss, 0 C, high R and C) and ff_hot (ff, 70 C, low R and C), most rows at 0 and 70 C, and mismatch at tt, at ss_cold 0 C and at ff_hot 70 C. This page records each block's shortest bench at the crossings that those corners leave out, run once outside CI.

## How it was run

`make crossings JOBS=6` runs `signoff sim crossings/crossings.toml BENCH --corner CORNER` for each case below and keeps each run's log and `values.csv` in `build/crossings/`. `crossings/crossings.toml` includes the project's configuration and adds two corners:

- `ss_lowrc`: ss transistors, 0 C, low R and C (the slowest devices against the smallest capacitors);
- `ff_highrc`: ff transistors, 70 C, high R and C (the leakiest devices against the largest capacitors).

A row that names 0 and 70 C runs both at each corner's process, so `ss_lowrc` and `ff_highrc` also give ss with low R and C at 70 C and ff with high R and C at 0 C. The ring is the extracted ring with its well diodes, as in every bench that holds it; the other blocks are schematics.

The other crossings are rows of the configuration and run in CI: slow and cold is ss_cold at 0 C; fast and hot at low supply is ff_hot at 70 C with VIN = 80 mV (`ring_swing_80mv`) and the pump at its lowest input, 200 mV (`pump_settle_200mv`, `ready`); the ring's mismatch at both ends is `ring_swing_80mv_mismatch_ss_cold` and `ring_swing_80mv_mismatch_ff_hot`. Their figures are in the README's table.

The passives-against-transistors runs below were made again on commit 88edd2d, after the clock buffer's small PMOS became series pairs and with the low-input ring added (`make crossings CROSS_MISMATCH= JOBS=6`). The detector has not changed since the landing that added this page, so its figures (`make crossings JOBS=8`, 8 min 38 s of wall time, with the tenth reference in place) stand from that run.

## Passives against transistors

| Block | Bench | Corner | Figures | Rows |
|---|---|---|---|---|
| Ring, buffer, pump at 80 mV | `ring80`, no mismatch | ss_lowrc | swing 77.75 % at 0 C, 80.94 % at 70 C; VDDR drop 2.22 % and 2.62 % | `ring_swing_80mv` met |
| | | ff_highrc | swing 93.98 % at 0 C, 71.63 % at 70 C; VDDR drop 0.28 % and 0.71 % | met |
| Low-input ring, buffer, pump | `ring_low`, no mismatch | ss_lowrc | 80 mV: swing 73.53 % at 0 C, 82.41 % at 70 C. 50 mV: stopped at both | `ring_low_swing_80mv` met, `ring_low_swing_50mv` (stretch) missed |
| | | ff_highrc | 80 mV: swing 96.88 % at 0 C, 79.30 % at 70 C. 50 mV: 68.62 % at 0 C, stopped at 70 C | `ring_low_swing_80mv` met, `ring_low_swing_50mv` (stretch) missed at 70 C |
| Pump | `settle`, no mismatch | ss_lowrc | RAIL 1.037 V (200 mV), 1.345 V (300 mV) | `pump_settle_200mv`, `pump_settle_300mv` met |
| | | ff_highrc | RAIL 1.003 V (200 mV), 1.686 V (300 mV) | met |
| Header and stop gate | `quiet`, no mismatch, VIN = 300 mV | ss_lowrc | 0.0027 nA with READY high and with EN low | `quiet_current_ready`, `quiet_current_disabled` met |
| | | ff_highrc | 2.24 nA with READY high and with EN low | met |
| Detector | `detector`, nominal | ss_lowrc | slow-ramp trip 0.4739 V at 0 C, 0.5746 V at 70 C; hysteresis 112 and 146 mV; 0.1 V/ms trip 0.529 and 0.586 V | `detector_trip_rise`, `detector_hysteresis`, `detector_trip_rise_pump_slope` met |
| | | ff_highrc | slow-ramp trip 0.4696 V at 0 C, 0.5730 V at 70 C; hysteresis 79 and 86 mV; 0.1 V/ms trip 0.609 and 0.608 V | met |

`settle` at ff_highrc, 200 mV, first stopped with "run_check: error: the transient stopped at 0.00233038 s of 0.00233038 s": the run had reached its stop time, and its last point fell a few ppm short of it, inside the check's old tolerance of 1 ppm. The check (and the period probe's) now allows 0.01 %, which still catches the aborted runs that it is for (see `doc/failures.md`), and the figures above come from the rerun.

## Detector mismatch at the slow and fast corners

30 fixed-seed samples, `detector` with mismatch, at ss_cold, ff_hot, ss_lowrc and ff_highrc.

| Corner | Temperature | Slow-ramp trip | Hysteresis | 0.1 V/ms trip | 25 V/ms trip |
|---|---|---|---|---|---|
| ss_cold | 0 C | 0.4522 to 0.4994 V | 103 to 124 mV | 0.562 to 0.584 V | 0.797 to 0.799 V |
| ss_lowrc | 0 C | 0.4513 to 0.4984 V | 101 to 122 mV | 0.516 to 0.536 V | 0.798 to 0.799 V |
| ff_hot | 0 C | 0.4375 to 0.4969 V, 1 of 30 under 0.45 V | 68 to 89 mV | 0.555 to 0.585 V | 0.787 to 0.793 V |
| ff_hot | 70 C | 0.5380 to 0.6015 V | 72 to 99 mV | 0.559 to 0.604 V | 0.762 to 0.779 V |
| ff_highrc | 0 C | 0.4382 to 0.4959 V, 1 of 30 under 0.45 V | 69 to 89 mV | 0.588 to 0.619 V | 0.787 to 0.793 V |
| ff_highrc | 70 C | 0.5378 to 0.6017 V | 72 to 99 mV | 0.568 to 0.613 V | 0.761 to 0.784 V |

The rows ask for mismatch at tt 0 C and at ff_hot 70 C (both met; the README has the figures). At ff 0 C one sample (19, the lowest at every corner) falls under the window's floor: the trip still drifts 1.5 mV/K, so at 0 C it sits at 0.470 to 0.478 V on every corner with a sigma of 12.5 mV, and ff sits lowest. Lifting the trip further to clear it would push the chain's 0.641 V at tt, 70 C, past 0.65 V; a smaller drift is the fix, and it is listed as `crossing_detector_mismatch_cold` on the pending list.

Before the tenth reference, the same runs gave three of 30 under 0.45 V at 0 C on all four corners (least 0.4323 V at ff_hot), and at ff 0 C one sample (11) read 0.349 V on the 25 V/ms ramp; with the tenth reference that sample reads 0.79 V like the others.

## Not run here

- The ring's mismatch at ss_lowrc and ff_highrc: the ring's devices carry no kit R or C, so those corners differ from ss_cold and ff_hot only through the pump's MIM capacitors, and the nominal swings above agree with `ring80` at ss_cold and ff_hot (77.6, 80.8, 94.0 and 71.6 %) to the first decimal.
- `ready`, `ramp`, `hiccup`, `park`, `minvin` and `ready_low` at the new corners: they are whole-chain benches, not a block's shortest.
- The low-input ring's mismatch at the crossings: ten fixed-seed samples at 80 mV held 69.8 to 75.5 % at ss_cold, 0 C and 77.6 to 80.0 % at ff_hot, 70 C in a private configuration before the buffer change, and no 30-sample run was made.
- The pump and buffer under mismatch at ss_cold and ff_hot: ten samples of `settle` gave 0.995 to 1.046 V (ss_cold) and 0.956 to 0.999 V (ff_hot), and ten of `ready` at ff_hot all rose, in a private configuration on commit fb11cea; no row runs them (see the failures log).
