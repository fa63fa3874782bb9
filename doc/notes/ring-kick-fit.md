# Ring sensitivity from charge kicks

## Failure

The first fit of the kick transient (tt, band 3, 7 GHz, schematic) returned a period of 121 ps
against the 142.8 ps that the edges show, and timing shifts near 90 ps for kicks of 0.05 fC,
which put the ring's jitter near 700 ps.

## Cause

Two things broke the fit. The cycle number of each edge was rounded from its distance to the
first rising edge of ring1, so every falling edge, which sits half a period away, was rounded up
or down by chance and the fit traded the period against the kick steps. The ring1 periods also
alternate between 143.00 and 142.67 ps, because the first divide-by-2 loads ring1 differently on
alternate cycles, and a fit with one period per run cannot follow that.

## Fix

Each edge set is numbered by its own edge index, offset once by its distance to the reference
edge, and the fit carries one alternating term per edge set beside the offset, period, slow drift
and kick steps. The same run then gives a period of 142.83 ps, and the shifts from ring1 alone
agree with those from all six edge sets within 2 fs.

## Failure (kick size)

With kicks of 0.2 fC the first-cut ring came out at 7.41 ps at ss (band 6, lock point), against
6.45 ps with 0.05 fC and 6.39 ps with 0.02 fC.

## Cause

A kick of 0.2 fC is about 7% of the charge that a first-cut ring node swings (about 4.3 fF at
0.7 V), so its response is no longer linear.

## Fix

The kicks are 0.05 fC. That is within 1% of the 0.02 fC figure for the first cut, and the
resized ring, whose nodes swing ten times the charge, gives 1.885 ps against 1.889 ps with
0.2 fC.
