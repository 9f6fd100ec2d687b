# Detector at the pump's slope, attempt 5: no mirror, a zero-drive pull-up in its own well

There is no mirror and no bias node. Sense is pulled up by sixteen 3/0.5 nfets whose gate, source and p-well are all on sense (zero gate drive, no body effect), and pulled down by two 2/2 nfets on tap 1 of a six-unit divider and four 8/0.5 zero-drive nfets, whose difference from the pull-up flattens the temperature coefficient. Three more pull-ups are dropped by a pfet switch once READY rises. Every capacitance of sense sits on RAIL or on sense itself, so nothing has to be charged while RAIL ramps until the trip.

Runs: a private transient bench (not committed), schematic, tt, ss and ff at 0 and 70 C, fast ramp at twice each corner's 300 mV slope.

| Case | Result |
|---|---|
| Slow ramp | READY at 0.23 to 0.27 V at tt (0 and 70 C), ss (70 C) and ff (70 C), 0.41 V at ss, 0 C |
| READY/RAIL below 0.42 V of RAIL | 1.0 in every case that ran (ff at 0 C did not run in that bench) |
| Supply current at 0.75 V | 3.7 pA (ss, 0 C), 3.0 nA (ff, 70 C) |

Cause: the 0.5 um pull-ups carry enough drain-induced barrier lowering that their current grows as sense falls, so sense leaves RAIL gradually from about 0.44 V of RAIL (tt, 27 C, DC sweep) instead of switching, and the second stage, a 0.42/1 pfet on sense, read the droop as a trip. Not kept.
