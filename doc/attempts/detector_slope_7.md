# Detector at the pump's slope, attempt 7: the mirror gate held to RAIL (kept)

The detector of attempt 3's successor (sink on tap 3 of eight, four pfet copies of zero-drive references) with every node that a pA current would have to move during the ramp held by capacitance instead:

- the mirror gate has 60 fF to RAIL, so its gate drive stays near its DC value as RAIL rises;
- the switches that drop three mirror copies after the trip sit at the copies' sources, off sense;
- the second stage's gate on sense is a 0.42/4 in place of a 1/4 and the 20 fF sense-to-RAIL capacitor;
- tap 3's trim to VSS is 6.7 fF instead of 16.7 fF, because the sink's gate pulled tap 3 5 % under 3/8 at 25 V/ms;
- x has a MIM to VSS and READY's inverter is skewed so that READY stays under a tenth of RAIL below the trip.

Runs: the private transient bench (not committed) and `signoff sim signoff/ticstart.toml detector_fast` and `ready` on the schematic; the CI run gives the extracted figures.

| Case | Result |
|---|---|
| Slow ramp, 0 and 70 C | 0.475 to 0.594 V, hysteresis 87 to 145 mV |
| 0.1 V/ms | 0.462 to 0.598 V |
| Fast ramp at twice the corner's own 300 mV slope | 0.512 to 0.642 V, and 0.718 V at ff_hot, 70 C (25.6 V/ms) |
| Chain, 200 mV, ff_hot, 70 C | 0.624 V (0.663 V with 100 fF on the mirror gate and the switches on sense) |
| Chain, 300 mV, ff_hot, 70 C | 0.685 V |
| READY/RAIL below 0.42 V of RAIL | at most 0.31 |

What is left: the trip still rises 1.5 mV/K on the slow ramp, and at 70 C a fast ramp adds 40 to 120 mV to it. Held nodes take no current, but the decision itself does: sense must fall by a pfet threshold against the sink's excess current, which grows only by a factor e for every 0.1 V of RAIL at a gain of 10/V. The analysis under `detector_trip_rise_fast` in the configuration gives the bound.
