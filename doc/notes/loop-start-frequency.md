# Loop bench: the start frequency read at out

## Failure

The clean-clone CI run of 41a1a99, the first with clkbuf reworked for the slow-cold crossing,
missed two loop rows that had been met: the phase drift over the last 20 reference cycles read
2.447 ps at tt (at most 2) and the model against the transistors read 22.9% at tt and 27.3% at
ss (at most 20), against 0.83 ps and 8.59% and 14.03% in the run of ebf7951 (loop bench,
schematic). The transistor loop itself had not changed its settling.

## Cause

The loop bench starts its model from the oscillator's frequency error in a short run before the
reference arrives, and read that frequency at out, clkbuf's output, from 1 ns to the first
feedback edge. clkbuf's corrector is released from its reset state at the same time and moves
trim over those few nanoseconds, which moves out's rising edges against the ring's. The reworked
clkbuf moves trim further from its reset value, so out read -0.243% at tt where ring1 read
-0.102% (-0.112% at out before the rework). The model started from the wrong error settled
earlier (cycle 54 against 81), the transistor run was cut shorter from it (300 against 404 ns),
and it ended before the loop had drifted under 2 ps. The product counts the oscillator at ring1
through the first divide-by-2; out is for duty.

## Fix

The start run keeps ring1 and the bench reads the start frequency there. `signoff sim` of the
loop bench (schematic): at tt, ss and ff the start error reads -0.102, -0.092 and -0.040%, the
drift 0.848, 0.776 and 0.575 ps, the model against the transistors 7.54, 12.03 and 4.82% and the
reference spur -73.8, -63.1 and -81.9 dBc. The clkbuf of before, read at ring1, gives -0.102%
and 0.807 ps at tt.
