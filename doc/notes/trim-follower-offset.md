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

The trim now comes from a slope count instead. With the tie held after the search, the sequencer
sums four 64-cycle windows at the preset tap and four more at a tap raised by about 62 mV (a third
leg of the preset divider, switched by a new slope input of the charge pump), and the difference
of the sums is 256 Kvco dV/(N fref), which does not depend on V0. The trim steps are generated
from the model's parameter files. The first runs of the slope trim gave the following
(`signoff sim signoff/adaslope.toml duty --corner C`, schematic Kvco and trim, model loop):

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp Kvco/N at lock against nominal, slope trim | 0.917 to 1.064 | 0.844 to 1.227 | 0.885 to 1.212 |
| model bandwidth at the seeds' gains and trims | 7.60 to 8.80 MHz | 6.84 to 9.16 MHz | 7.72 to 10.90 MHz |

The raised tap lies 62.5, 61.1 and 64.3 mV above the preset tap at tt, ss and ff (model bench),
and the measurement adds 836 reference cycles to the start, so the lock time from reset release
is 7.62 to 8.13 us against at most 10 us (model bench, with the controller).

The trimmed spread is within 15% at tt but not at ss and ff. The trim takes the mean slope
between the two taps, and the duty bench takes Kvco as the secant of the two runs nearest the
lock vc, so a seed whose tuning curve bends between the taps and its lock point keeps part of
its spread. The same secant also moves with the runs that the tuning makes: a duty bench run
at ss that took the raised tap's run as a tuning point (not kept) gave a least untrimmed ratio
of 0.708 against 0.844, which shows how much of the spread is the secant's own. A least-squares slope over every
run inside the span is the measurement to try next. The rows trimmed_gain_ratio_min and
trimmed_gain_ratio_max stand in the pending list at ss and ff.
