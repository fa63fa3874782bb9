# The divided-edge check of the duty bench's short runs

## Failure

At the passives-low crossing (`make crossings`, run build/crossings/duty-passives_low,
schematic) the duty bench stopped on its end-band runs: "ends point 19: divided: 3 rising edges
over 8 ring cycles, expected 4". The point was band 7 at the preset tap, where ring1 ran at
11.4 GHz (rises every 87.7 ps) and d2a divided it correctly (rises every 175 ps after a first
period of 183 ps).

## Cause

The check counts d2a's rises between the first and the last ring1 edge of one direction, and
took the direction with more edges, here the falls (144.5 to 845.6 ps, 8 cycles). d2a's last
rise came at 845.8 ps, 0.2 ps after the last fall, and its first rise at 136.3 ps, so with its
first period still 8 ps long one rise fell outside the span at each end and the count read 3.
A divided rise that lies within a step of a ring edge of the chosen direction can fall on either
side of it.

## Fix

measure/clock.py's clearest_edges takes the ring edge direction whose nearest edge to any d2a
rise is farther (here the rises, 41 ps away at the least), and the direction with more edges
only on a tie; a direction with under two edges, as in a short run of a slow ring, is not taken.
Its tests hold this run's edges in both orders of the arguments, a case where the falls are the
clearer, and a short run with two rises and one fall. The first fix took every direction with
fewer than two edges as garbled input and stopped the bench at the same crossing on a search run
that had two rises and one fall; the rule above replaced it.
