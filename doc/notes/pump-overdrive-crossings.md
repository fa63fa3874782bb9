# Pump overdrive at the fast crossings

## Failure

`make crossings` now runs the pump bench, and its overdrive row misses at two crossings: 0.0960 V
fast and hot at low supply and 0.0731 V with passives high (at least 0.1 V), both on the sink
master and the sink segments (runs pump-fast_hot and pump-passives_high, schematic). The pump
before its rework for mismatch reads 0.0986 and 0.0752 V at the same crossings, so the miss is
not new; the bench had not been run there before.

## Cause

The pump's current is a fraction of VDD over a resistor of the filter's kind, so with resistors
20% high it falls by a sixth while the fast devices need the least gate drive for it, and the
sink's current density was set for 0.1 V of overdrive at ff with resistors 20% low. At ff the row
reads 0.1013 V after the rework (0.1012 V before) in the clean-clone CI run of 1bb1237.

## Fix

Not mended. A denser sink (fewer fins for the same current) would raise the overdrive at the fast
crossings but costs the sink's headroom at the window's bottom, which the control window takes
from the slow and hot case, and fewer units widen the spread under mismatch. Both crossings stay
listed in the pending list with these figures; the duty bench there still meets every seed's
bandwidth and phase margin with its own pump.
