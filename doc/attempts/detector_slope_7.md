# Detector at the pump's slope, attempt 7: the mirror gate held to RAIL (kept)

The detector kept after attempt 3 (a sink on tap 3 of eight against four pfet copies of zero-drive references) with every node that a pA current would have to move during the ramp held by capacitance instead:

- the mirror gate has 100 fF to RAIL, so its gate drive stays near its DC value as RAIL rises;
- the switches that drop three mirror copies after the trip sit at the copies' sources, off sense;
- the second stage's gate on sense is a 0.42/4 in place of a 1/4 and the 20 fF sense-to-RAIL capacitor;
- the taps' trims to VSS are set on the drawn detector's extraction, so that each tap is within 0.3 % of k/8 as RAIL passes 0.55 V at 25.6 V/ms (tap 3, which the sink's gate loads, takes the smallest MIM);
- x has a MIM to VSS and READY's inverter is skewed so that READY stays well under RAIL/2 below the trip.

Runs: a private transient bench of the schematic while sizing (not committed), then the drawn detector, extracted: `signoff run signoff/detector.toml` and `signoff sim signoff/ticstart.toml detector`, `detector_alone` and `ready` at each corner with no mismatch, on commit 64c00c7 (the CI run gives the same rows with mismatch).

| Case | Result |
|---|---|
| Slow ramp, 0 and 70 C | 0.476 to 0.594 V, hysteresis 89 to 143 mV |
| 0.1 V/ms | 0.459 to 0.603 V |
| Fast ramp at twice the corner's own 300 mV slope | 0.543 to 0.642 V, and 0.710 V at ff_hot, 70 C (25.6 V/ms) |
| Chain, 200 mV | 0.496 to 0.617 V |
| Chain, 300 mV | 0.483 to 0.619 V, and 0.675 V at ff_hot, 70 C |
| READY/RAIL below 0.42 V of RAIL | at most 0.39 |

What is left: the trip still rises 1.5 mV/K on the slow ramp, and at 70 C a fast ramp adds 40 to 120 mV to it. Held nodes take no current, but the decision itself does: sense must fall by a pfet threshold against the sink's excess current, which grows only by a factor e for every 0.1 V of RAIL at a gain of 10/V. The analysis under `detector_trip_rise_fast` in the configuration gives the bound.
