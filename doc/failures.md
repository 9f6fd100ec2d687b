# Design failures

Each entry is a failure that a simulation showed on the way, with its cause and the fix. The run that showed it is named in the entry.

## Ring

**Ring centred at typical dies at ff 70 C.** With the main nfet at 7.5/0.35 against a 5/2 pfet the stage switches at 40 mV at tt, but at ff 70 C the switching point moves to 61 mV of the 80 mV input and the gain at that point falls to 1.08, so the ring swings only 18 %. The pfet threshold moves about 90 mV between the corners against about 20 mV for the nfet. Fix: the nfet was widened to 14/0.35, which balances the margin at ss 0 C and ff 70 C (worst swing 72.7 % at ff 70 C). Ring-only block bench at 80 mV.

**Ring stalls at 80 mV, ff 70 C, with the combined models' p-well diode.** Each stage's well node stuck near 0 V with 7 pA flowing into it, and the swing was 0.02 %. The combined models give pw2dn (and ps2dn) a series resistance of 900e-12 ohm, a unit slip against the kit's own card (900 ohm). The internal node that this resistance adds has a conductance near 1e10 S, and its rounding error swamps a well current of a few pA. Fix: every well diode of the project is the kit's card from `libs.tech/ngspice/parasitics` through `models/wells.spice`, which also sets the kit's per-corner junction multipliers. Same bench, 72.7 %.

**Swing of 43 % at ss 0 C, 80 mV.** ngspice's default gmin of 1e-12 S across every junction passes about 80 fA at 80 mV, which is as large as the main pfet's current at ss 0 C and about a hundred times the kit's junction leakage there. Fix: `gmin=1e-15` for every simulation of the project. Same bench, 79.7 %.

**A wider feedback pfet slowed the 200 mV ring from 9.3 to 6.4 kHz at tt.** A stronger pull-up on the well node makes each edge regenerate later. Fix: the feedback pfet stays at the smallest width (0.42/2).
