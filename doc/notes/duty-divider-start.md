# Operating points of the duty bench at ss and the dividers' start

## Failure

The clean-clone CI run of da09008 took 170.4 CPU-minutes against at most 150, and the duty
bench alone 3442 CPU-s of them (793, 1716 and 933 at tt, ss and ff). Per simulated nanosecond
the ss decks cost about twice the tt ones, although a single point's transient ran no slower
at ss. That run's logs at ss hold 385 point runs, retries included, with 238 starts of dynamic
gmin stepping and 88 of source stepping, against 16 gmin starts in 355 point runs at tt and 43
in 364 at ff, and 28 points at ss failed from the first ring start and ran again from the next.

## Cause

Each point's operating point starts Newton from the nominal circuit's own operating point in
its band (.nodeset), with ring1 and ring2 held by the ring kick (.ic). With ring1 held, the
nodes of the two divide-by-2 stages (d2a and d2b, with their internal nodes) rest on leakage
alone, and a seed's offsets can put them at the other rail from the nominal. On 20 points of
the run's second search round at ss (`search2.sp` of that run, replayed with `rusage` after
each point), 12 points needed gmin or source stepping, about 1000 to 3300 iterations each,
and one of them failed with "timestep too small" at node en; the other 8 solved in 5 to 7
iterations. Three of the 12 were run again to write their operating point beside the guess. In
two, d2a, d2b, d2bb and latch and state nodes of both stages sat at the other rail from the
guess; the third diverged to no solution from that deck. With the limit of Newton's iterations (itl1) raised from 100 to 500, nine of the points that
needed stepping still needed it, and so did the four tried with 2000.

## Fix

A guessed point now also starts the 16 nodes of the two dividers at the nominal's values
(.ic). This sets only the dividers' state at the start. The same 20 points then solved in 5 to 9
iterations each, the failed one included, in 43 CPU-s against 92. Ring1's frequency moved by at
most 0.03%, on the points that had needed gmin stepping, and the duty of ring2 and out moved by at
most 0.015%.

The duty bench at ss with this change alone (`signoff sim signoff/adaslope.toml duty --corner ss`,
schematic, up to two other benches sharing the machine) took 765 CPU-s with no start retries, and
printed the same rows as the CI run of da09008: count margin 0.68, tail margins 39.73 and -0.40
counts, greatest Kvco/N 1.306, trimmed gain ratio 0.942 to 1.108, ring duty 44.08 to 56.14% and
offset shift 1.154%. Of the rows only the least Kvco/N moved, from 0.753 to 0.757. It comes from
the secant of two runs of one seed, which carries about 13% reading error (note on the CPU time of
the duty bench after the buffer bench under mismatch). Of the other figures the least count
margin at 7 GHz moved from 2.49 to 2.47 and six seeds' ring duties by up to 0.002%.

Band 7's end runs also read each seed first down to 0.8 of the band's low-bound frequency, as the
tuning runs read their target, in place of half of it; a seed read as stopped runs again, each
round twice as long, as before. Its seeds count near or above the low bound at every corner (three
sigma slow at 55.6 counts against 56 at ss). Band 0 keeps half: it runs under its low bound at ss
(the nominal counts about 36 against 55), where a first round at 0.8 would read most seeds as
stopped and run them twice.

With the dividers started and both end bands at 0.8 (tried first), the bench at tt and ff (same
command, run side by side) took 756 and 826 CPU-s, against 793 and 933 in the CI run of da09008;
band 0 at tt then ran 5.5 ns of its 40 ns of end runs a second time, which led to the split
above. At tt every row printed the same figure. At ff the
offset pair now runs from the first ring start, where it had needed the second, and read
2.275%; its known shift was measured again from that start (note on the duty bench offset
check). Otherwise at ff the 4 GHz tail margin read -10.69 counts against -10.68, the greatest
trimmed gain ratio 1.059 against 1.061 and the greatest seed bandwidth 9.606 against 9.623 MHz,
and 8 points ran again from a later start against 24.

In the clean-clone CI run of ebf7951, with the dividers started and band 7 alone at 0.8, the duty
bench took 742.9, 754.7 and 798.0 CPU-s at tt, ss and ff, against 793.4, 1715.8 and 932.8 in the
run of da09008. Every row printed the same figure as in that run except the least Kvco/N at ss
(0.757 against 0.753) and the greatest trimmed gain ratio at ff (1.059 against 1.061); the 4 GHz
tail margin at ff read -10.68 counts again, with band 0's end runs as long as before. The whole
run took 145.1 CPU-minutes against 170.4 (CPU time of the sign-off).
