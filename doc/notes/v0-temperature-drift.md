# Temperature drift of V0

## Failure

V0 at a fixed band must move less than 25 mV from -40 to 125 C. The vco bench at the typical
process and 0.70 V (signoff sim with --at temp=-40 and 120, circuits as resized for the jitter budget, schematic)
gives:

| Band | V0 at -40 C | V0 at 25 C | V0 at 120 C | Drift, -40 to 120 C |
|---|---|---|---|---|
| 0 | 78.0 mV | 91.3 mV | 110.5 mV | 32.5 mV |
| 3 | 57.8 mV | 78.0 mV | 109.0 mV | 51.2 mV |
| 5 | 42.6 mV | 63.4 mV | 97.0 mV | 54.4 mV |
| 7 | 24.8 mV | 44.7 mV | 80.1 mV | 55.3 mV |

The run at 125 C stops at its operating point (see the note on the typical process at 125 C),
so the full range would drift slightly more.

## Cause

I_R2 comes from the beta multiplier, whose devices run near weak inversion, so its current is
close to n Vt ln(8) / Rb and rises about in proportion to absolute temperature. R1 has no
temperature coefficient, so R1 I_R2, and with it V0, follows. The resize kept the bias current
density, so it did not change the drift.

## Fix

Not made. I_R2 needs a current that falls with temperature added to the proportional one (a
gate-source voltage across a resistor of the R1 type, summed into the mirror diode) with a
start-up of its own. V0 must then be measured again at every band.
