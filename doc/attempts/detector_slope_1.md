# Detector at the pump's slope, attempt 1: two divider taps, narrow against wide nfet

A stack of eight identical diode nfets, each in its own p-well, set taps at 1/8 and 2/8 of RAIL. A 1/0.35 eight-device stack on the upper tap pulled against a mirrored 0.42/4 on the lower tap, and the narrow-width threshold term cancelled the PTAT ratio.

Runs: a private block bench with a 20 s ramp and ramps at the pump's slopes, every corner at 0, 27 and 70 C (not committed).

| Case | Result |
|---|---|
| Slow ramp, every corner | trip 0.576 to 0.665 V |
| Pump-slope ramps, no capacitors on the taps | taps at 1.7 to 2.3 times their DC ratio, READY at 0.29 V |
| Pump-slope ramps, 600 fF across each leg and trimmed MIMs to VSS | taps within 5 %, READY still at 0.30 V |

Cause: the pfet mirror's gate had to move with a tap-biased reference, and its capacitance starved at pA. Not kept.
