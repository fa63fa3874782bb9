# CPU time of the duty bench after the buffer bench under mismatch

## Failure

The clean-clone CI run of cf1d3c0 took 181.9 CPU-minutes against at most 150. The duty bench
alone took 68 of them (1159, 1671 and 1265 CPU-s at tt, ss and ff), and the buffer bench under
mismatch and the flow added 26.

## Cause

Two parts of every short run of the duty bench did work that no figure of the bench used.

- clkbuf ran with each of its 146 unit devices at its own offset. Without the settled corrector
  runs no figure of the bench is read behind clkbuf's input, and clkbuf's mismatch is the buffer
  bench under mismatch's, which judges the duty rows with the same draws.
- Each point's operating point under the ring kick started from zero. Newton failed there at
  every point and gmin stepping took the rest, about 940 of a point's 2400 iterations at tt.

## Fix

clkbuf now runs in the duty bench with each set of its units as one device at the mean of its
units' offsets (280 devices in place of 392), as on the buffer bench under mismatch, while the
bias, converter, ring and divider keep one offset a unit. `make duty-settled` and
`make duty-units` keep every unit. Each point also sets .nodeset to the nominal circuit's
operating point in its band at the nearest of five vc values, from which Newton converges in a
few iterations at tt and ff. At ss a third of the points still need gmin stepping.

The first version read each guess with the project's table reader. That reader refuses a
second time column, and wrdata writes one in a table of every vector, so every guess was
dropped and the points ran from zero with no error. The guesses now have a reader of their own,
with tests, and a missing guess table fails the bench.

The clean-clone CI run of 4256636 then took 131.7 CPU-minutes, the duty bench 516, 1049 and 632
CPU-s at tt, ss and ff (CPU time of the sign-off).

Each row below is a `signoff sim ... duty -j 1` run of this tree, three or four benches sharing
the machine.

| Run | tt (s) | ss (s) | ff (s) |
| --- | --- | --- | --- |
| every unit, start from zero | 1130.3 | | |
| clkbuf lumped, start from zero | 860.5 | 1265.1 | 933.2 |
| clkbuf lumped, operating-point guesses | 601.2 | 1177.0 | 734.5 |

The unit and lumped runs at tt printed the same figures within the last digit or two: count
margin 0.89 against 0.90, trimmed gain ratio at most 1.064 against 1.061, ring duty per point
within 0.003% (mean 0.00003%, 62 points), open duty at out within 0.06%.

The guesses moved each run by at most 176 ppm in frequency (16 points of each corner), but a
run's reading can still move the tuning. At ff a seed's tune point moved by 1.3 mV of vc after a
retried ring start, and the seed's Kvco, a secant of two runs about 20 mV apart, rose so that
the greatest Kvco/N against nominal went from 2.069 to 2.28 and its trimmed value from 1.213 to
1.337. At tt every row stayed the same, and at ss the rows moved by under 0.01. Both ff rows are
on the pending list. A secant over 20 mV of runs that are each read over a cycle or two carries
about 13% of the ratio, so such a move lies inside its own reading error.
