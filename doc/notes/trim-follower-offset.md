# Pump trim from the count under mismatch

## Failure

The controller sets the pump trim from the final search count, on the estimate
Kvco/N = fref count/(64 (Vcal - V0)) with V0 and Vcal of the tt fit. On the nominal circuit this
holds the loop gain well. The model bench's closed-loop bandwidth over every band and ratio that
the search can end in lies within 7.60 to 8.31 MHz at tt, 7.18 to 9.30 MHz at ss and 7.95 to
8.46 MHz at ff, against 6.5 to 12.1, 5.8 to 11.6 and 7.4 to 13.9 MHz at the reset trim
(`signoff sim signoff/adaslope.toml model --corner C`, model). Over the 30 mismatch seeds of the
duty bench the trim makes the spread wider instead. Icp Kvco/N at lock against the nominal
circuit spreads 0.822 to 1.806 at tt and 0.815 to 2.374 at ff with the trim, against 0.838 to
1.573 and 0.815 to 2.068 at the reset code, and the model's bandwidth at the seeds' measured
gains and trims reaches 15.1 MHz at tt and 22.1 MHz at ff (`signoff sim signoff/adaslope.toml
duty --corner C`, schematic Kvco and trim, model loop).

## Cause

A follower offset moves every band line in vc, so V0 of a seed differs from the tt fit by tens of
millivolts (45 mV is 1.3 sigma of the follower's pair and load). The count at the preset tap
then changes by 64 dV0/(vc - V0), about 15% for 45 mV, with no change of Kvco. The trim reads
that change as a change of gain and moves the pump current the wrong way: a seed whose lines sit
high counts low, is taken for a low-gain seed, and gets more current on a gain that is already
at nominal or above. The seeds with the greatest loop gain at 7 GHz run in band 7, the fastest
band, which only a seed with lines shifted far up reaches.

## Fix

Not built. The count cannot tell a shift of V0 from a change of gain. A second count at a preset
tap about 60 mV above VDD/2 measures Kvco/N directly, from the difference of the two counts, and
is independent of V0. It needs a second tap in the charge pump's preset divider, about 1 us
more of the search for the tap to settle and for two counts long enough to resolve the
difference, and a trim table on that difference. Until then the duty bench prints the trimmed
gain's extremes and the model's bandwidth and margin at the seeds, and the row on the greatest
loop gain at lock stays on the pending list.
