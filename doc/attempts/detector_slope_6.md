# Detector at the pump's slope, attempt 6: no mirror, long zero-drive pull-ups

Attempt 5 with pull-ups long enough to hold their current as sense falls: thirty 3/4 nfets at zero gate drive in their own p-well on sense, one 2/2 nfet on tap 1 of six, two 8/0.35 zero-drive nfets down, four more pull-ups dropped after the trip, and a 0.42/2 second stage against two 4/0.5 loads.

Runs: the private bench of attempt 5 (not committed), schematic, the same cases.

| Case | Result |
|---|---|
| Slow ramp | trip 0.41 V (tt, 0 C), 0.39 V (tt, 70 C), 0.51 V (ss, 0 C), 0.59 V (ss, 70 C), READY from 0.23 V at ff |
| 0.1 V/ms | 0.27 to 0.78 V, and READY never rose at ss, 0 C |
| Fast ramps | 0.58 to 0.79 V, and READY never rose at ss, 0 C |
| Supply current at 0.75 V | 2.5 pA (ss, 0 C), 2.7 nA (ff, 70 C) |

Cause: a zero-drive nfet at ss, 0 C, passes about 0.2 pA for each 2 fF of its drain and p-well, and all that capacitance is on sense. Sense then has to fall against its own pull-ups at under 0.1 pA/fF, against the 100 V/s x 1 fF that a 0.1 V/ms ramp asks of each fF, so the trip lags by some 0.3 V. A wider pull-up brings its well with it, so the ratio of current to capacitance is a property of the device, not of its size. Not kept.
