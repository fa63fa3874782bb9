# Duty bench stop at slow and cold

## Failure

At the crossing of slow and cold (ss, 0.665 V, -40 C, resistors 20% high, capacitors 10% high)
the duty bench stopped in its first search round with "search0: point 30 failed from every start,
and no scale of its offsets solves" (run duty-slow_cold of the corner crossings, `signoff sim
signoff/adaslope.toml duty --corner ss --at vdd=0.665 --at temp=-40 --at rscale=1.2 --at
cscale=1.1`, schematic). Point 30 of that round is seed 30 in band 4 at the preset tap
(vc = 0.3325 V), the last point of every deck of the round.

## Cause

The bench blamed the wrong point. Seed 30 solved its operating point and ran to the end of its
0.839 ns run from all four ring starts and at 1 ps, at 5.71 to 5.72 GHz and 69.6 to 70.2% open
duty (the data of those runs in the same run folder, schematic). Its deck, run alone by hand,
exited with 0 and wrote no error. The point that failed was seed 3 in band 4, whose operating
point under the ring kick ends in "Transient op failed, timestep too small" at every start, as
its own deck run alone shows.

ngspice writes its error lines unbuffered and the rest of its output buffered. The bench read the
two from separate pipes and joined them, so every error line came after the mark of the deck's
last point. In the first deck the four failing points (seeds 3, 4, 6 and 16) were each named
by a failed solution in their own part of the output, and their four error blocks all fell
under point 30. Seed 3 failed from every start, so point 30 was blamed again in every retry. The
bench then took point 30 to its own operating point, where the plain operating point of the
circuit without the ring kick did not solve at any scale of the offsets, down to none at all,
and stopped. This was a fault of the bench, not of the circuit or the solver at that seed.

## Fix

The bench now runs ngspice with `-o`, which sends both streams into one log, line-buffered and in
the order written, and reads each point's part of that log. An error line on the console or
before the first mark still fails the deck, and so do a missing, repeated or unknown mark. The
same two-point deck (seeds 3 and 30) then named seed 3 alone. The checks on each point's data
and the retries are unchanged.

## Result

With the fix the same command (run duty-slow_cold, schematic, corrector at its reset trim)
reached its end in 1392 CPU-s with 26 ring starts retried and two points taken to their own
operating point, seed 3 in band 4 and seed 3 in band 7. It printed seeds_unserved = 10,
count_margin_min = -52.00, gain_ratio_min = 0.642 and gain_ratio_max = 1.922, all missed, and
no duty row, as at every corner without the settled corrector. Every unserved seed is at 7 GHz
in band 7 with bands counted 4 6 7 7. Seeds 17, 20, 25, 26 and 27 end on counts of 38.33 to
51.76, under the low bound of 53 in the highest band. Seeds 3, 15, 19, 21 and 30 end on a
count of 0.

The count of 0 is not a stopped ring. Seed 30's band 7 point, run again for 2 ns with the ring
nodes written (schematic), ran its ring at 7.74 GHz from 0.1 ns, while out stood high until
0.65 ns and then began with low pulses 17 ps long that widened as the corrector moved trim. The search run of that band lasts 0.52 ns, so out gave no whole cycle and the bench read
0 Hz. The short run cannot tell whether out would run through a count window of 64 reference
cycles, so these seeds stay counted as unserved until a run shows it.

The duty bench at tt (run duty-tt, `signoff sim signoff/adaslope.toml duty --corner tt`,
schematic) gave the same figures as before the fix: seeds_unserved = 0, count_margin_min = 0.89,
gain_ratio_min = 0.838, gain_ratio_max = 1.573 and open duty 40.98 to 67.89%, with no retries,
in 974 CPU-s.
