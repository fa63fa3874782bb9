# Band step against the count bounds

## Failure

With the V-I converter and bias built from unit instances, the duty bench at tt (30 seeds,
schematic, scratch copy of the bench that also writes each seed's search) left one seed unserved.
Its 4 GHz search ended in band 0 on a count of 52.2, under the sequencer's low bound of 53, and
three more seeds ended in band 0 on counts of 53.6 to 55.6.

## Cause

The search keeps the highest band whose count at the preset tap is at most 64, so a seed ends
between 64 divided by the step to the next band and 64. Every step must therefore stay under
64/53 = 1.208 at the tap. The nominal bands at tt run at 3.92, 4.87, 5.78, 6.63, 7.45, 8.21, 8.89
and 9.56 GHz at vc = 0.35 V (oscillator deck of the oscillator bench with no offsets), so the step
from band 0 to band 1 is 1.244 and the one from band 1 to band 2 is 1.186. Any seed that runs
between about 15 and 18% slow at the 4 GHz point lands in the gap of the first step, and offsets
that widen a step move the gap. The gap comes from the band code: R1 adds 2/7 of the base
conductance for each code step, so the relative step is largest at band 0, and the ring's
compression leaves it at 1.244 in frequency.

Other band weights do not close the gap. Three binary weights added to the base conductance
cannot make the steps equal, and an estimate over integer fin counts of the weights (band
frequencies interpolated from the nominal ones above, not simulated) found no set whose largest
step is under 1.19 with band 7 at 9.2 GHz or more at the tap. That leaves 1.5% of margin for the
offsets of the band-step mirrors, which move one band by 1 to 3% each, and costs range that the
slowest seed needs (it ends in band 7 on a count of 53.7 for 7 GHz, at 0.61 of the nominal band 7
frequency). A lower count bound in the sequencer, or a fourth band bit, is the remedy.

## Fix

The final count is now judged against bounds of the band that it was taken in, from each band's
V0 and Vcal at its worst corner and crossing, and a count under its band's low bound takes one
more count in the band above. The low bound is 51 in bands 0 to 2 and 52 in bands 3 to 7
(rtl/adaslope_tables.sv, generated from the model's parameter files), so a step of up to
64/51 = 1.255 passes, and a seed in the gap of a wider step lands in the next band. In the duty
bench at tt (`signoff sim signoff/adaslope.toml duty --corner tt`, schematic) every seed is
served, with a least count margin of 0.89 counts. At ff three seeds stay unserved, each in band 0
at 4 GHz with a count over that band's high bound of 92 and no band below (see the note on
output duty under mismatch).
