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

The pin bench judges the requirement itself. It fits every band at -40 and 125 C and takes the
vc at 125 C that gives the frequency the band has at vc = 0.35 V and -40 C (signoff sim pin at
each corner, schematic). V0 moves 21 to 62 mV over that range, but the band gain also rises
with temperature (3 to 27%), so the move at a fixed frequency is smaller. It is largest in band 7
at every corner:

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 7.30 mV | -4.38 mV | 12.74 mV |
| 3 | 16.36 mV | 6.88 mV | 23.47 mV |
| 5 | 21.76 mV | 15.15 mV | 27.61 mV |
| 7 | 29.09 mV | 24.96 mV | 32.96 mV |

Because the lines turn as well as move, the move at a fixed frequency grows toward the bottom of
the window. For the frequency of vc = 0.25 V, the fitted lines of band 7 give 37.3 mV at tt,
32.2 mV at ss and 40.4 mV at ff.

## Cause

I_R2 comes from the beta multiplier, whose devices run near weak inversion, so its current is
close to n Vt ln(8) / Rb and rises about in proportion to absolute temperature. R1 has no
temperature coefficient, so R1 I_R2, and with it V0, follows. The resize kept the bias current
density, so it did not change the drift.

## Fix

Not made. I_R2 needs a current that falls with temperature added to the proportional one (a
gate-source voltage across a resistor of the R1 type, summed into the mirror diode) with a
start-up of its own. V0 must then be measured again at every band.
