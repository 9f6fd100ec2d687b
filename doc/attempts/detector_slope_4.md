# Detector at the pump's slope, attempt 4: a tap-driven reference into a pfet-stack mirror

The reference is itself tap-driven: two 1/2 nfets on tap 2 of a nine-unit divider feed a mirror of four 0.42/20 pfets in series, which pulls sense up against 45 nfets of 0.55/8 on tap 1. Both sides follow the threshold of like nfets, so the trip has almost no temperature coefficient. A switched copy of the pfet stack sets the hysteresis.

Runs: a private transient bench with the slow ramp, 0.1 V/ms and the fast ramps (not committed), schematic, tt, ss and ff at 0 and 70 C.

| Case | Result |
|---|---|
| Slow ramp, every corner, 0 and 70 C | trip 0.529 to 0.542 V, hysteresis 158 to 192 mV |
| Supply current at 0.75 V | 9.9 pA (ss, 0 C), 24 pA (tt, 0 C), 0.79 nA (tt, 70 C), 2.6 nA (ff, 70 C) |
| 0.1 V/ms | trip 0.73 to 0.76 V, or READY never rises |
| READY/RAIL below the trip, ff | 0.93 to 0.96 |

Cause: the 198 um2 of gate on tap 1 outweighs the 300 fF leg capacitors, so at speed tap 1 fell to 0.069 of RAIL instead of 1/9, and a tap-1 device carries so little current per unit of capacitance that sense cannot follow even 0.1 V/ms. The mirror's gate is also a node that a pA current must move during the ramp. Not kept.
