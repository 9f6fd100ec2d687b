# Detector at the pump's slope, attempt 3: a small mirror and a pull-down enabled by it

A 0.42/10 mirror, and a 0.42/4 cascode on the pull-down whose gate is the mirror node, so that a starved mirror at low RAIL also turns the pull-down off.

Runs: the private block bench of attempt 1 (not committed), and `ready` at tt at 0 and 70 C.

| Case | Result |
|---|---|
| Slow ramp, every corner | trip 0.509 to 0.649 V, hysteresis 79 to 140 mV |
| Supply current at 0.75 V | 3.3 pA (ss_cold), 40 pA (tt), 1.0 nA (ff_hot) |
| Ramps at the pump's 200 mV slopes | trip 0.62 to 0.80 V |
| `ready`, tt | RAIL at READY 0.709 V (0 C), 0.733 V (70 C) |
| 0.42/1 first-stage pfet, 0.12 V/ms, tt | 0.579 V, but READY at 0.9 of RAIL before the trip at ff_hot |

Cause: the comparison's current ratio changes by only a factor e for every 0.29 V of RAIL, so at pA the sense node's capacitance and the first inverter's pfet gate hold the decision back by 0.1 to 0.2 V. A mirror small enough to bias up in time matches to only about 3 mV per device, about 36 mV of trip for one sigma. Not kept.
