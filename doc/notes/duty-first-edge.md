# First edge of the duty bench's short runs

## Failure

With the V-I converter and bias in unit instances, the duty bench at ss stopped with "tune:
points still open after 8 steps". One seed's 7 GHz point in band 4 read 7.10 GHz at
vc = 0.3457 V, and 6.92 GHz at vc = 0.3456 V, so its vc search bounced between two readings
on either side of the 1% tolerance and never closed.

## Cause

Each point is a short run (the operating point, a kick of the ring's nodes, then about two
periods), and the duty and frequency were read over the whole cycles from the first crossing of
out after 0.1 ns. The kick brings that first edge forward. At this point the first fall came at
124.8 ps and the next ones 140.9 and then 144.0 to 144.3 ps apart, so the whole cycle read from
the first fall came out 2.4% fast and 1.9% high in duty (7.10 GHz and 47.2%, against 6.93 GHz
and 45.3% over the cycles of a 1.2 ns run of the same deck from 0.3 ns). A run that failed from
the first ring start and ran from the second (one ring node held at the supply) began on a rise
whose cycle was not disturbed, and read 6.92 GHz. The bounce came from the two starts, not from
the circuit.

## Fix

Every short run drops the first crossing after 0.1 ns and reads the whole cycles from the next
one (`after_first_crossing` in the clock measurements, with its tests), and each run lasts 2.4
periods of the slowest frequency that it must read in place of 1.7, for the dropped crossing.
The same point then reads 6.92 GHz and 45.7%, within 0.2% in frequency and 0.35% in duty of the
long run. The corrector's runs of 3 ns and more are read as before, from their last nanosecond.
