# Detector at the pump's slope, attempt 2: one tap against an nfet at zero gate drive

A 4/0.35 reference at zero gate drive, whose current does not change with RAIL, against four-stacks of 1/2 on a 1/9 tap. The mirror's gate then only has to follow RAIL.

Runs: the private block bench of attempt 1 (slow ramp and pump-slope ramps, every corner at 0, 27 and 70 C; not committed).

| Case | Result |
|---|---|
| Slow ramp, every corner | trip 0.537 to 0.638 V |
| Slow ramp, ff_hot, short mirror | mirror diode at 30 mV of source-gate voltage, 1.45 times its ratio, trip about 100 mV high |
| Pump-slope ramps, eight stacked 0.42/20 mirror pfets | READY never rose |

Cause: the long mirror pfets that fixed ff_hot put 2.7 pF on the mirror's gate, which a pA reference cannot bias up within a pump-slope ramp. Not kept.
