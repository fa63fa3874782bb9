# Output duty under mismatch

## Failure

The duty bench (signoff sim signoff/adaslope.toml duty, schematic) adds a 20 mV threshold offset sigma to every device and retunes each of 30 seeds to 4 GHz and 7 GHz. The output duty spreads far beyond 45 to 55%, while the nominal duty is within 0.6% of 50% at every corner.

| corner | nominal 4 GHz (%) | nominal 7 GHz (%) | least (%) | greatest (%) | sigma 4 GHz (%) | sigma 7 GHz (%) |
|---|---|---|---|---|---|---|
| tt | 50.27 | 49.92 | 40.42 | 59.69 | 5.33 | 4.74 |
| ss | 50.53 | 49.94 | 41.48 | 58.20 | 4.17 | 4.13 |
| ff | 50.02 | 49.71 | not run | not run | not run | not run |

At ff the bench stops because, for some seeds, ngspice finds no operating point from any of its starts (the Newton iteration ends in NaN, then gmin and source stepping fail). Its nominal runs and offset check completed.

## Cause

The ring, not the buffer, sets most of the spread. At these frequencies the starving devices work in weak or moderate inversion (at tt vn is 0.322 V at 4 GHz and 0.346 V at 7 GHz, against an nmos_rvt threshold of 0.353 V), so a 20 mV offset moves a unit's current by tens of percent. The high time of ring2 is the sum of the stage 3 fall, stage 1 rise and stage 2 fall delays, and any imbalance between the pull-up and pull-down currents of a stage shifts the duty. One of the nine nmos starving units of stage 1 alone moves the duty by +1.65% at 4 GHz for +40 mV (see the note on the duty bench offset check).

With the offsets of each seed applied to one block at a time (tt, 4 GHz at the nominal band and vc, 30 seeds, schematic, a run outside the bench), the ring alone gave 39.6 to 59.9% (sigma 4.6%) and clkbuf alone 44.9 to 53.4% (sigma 1.9%).

An alter screen at tt (4.10 GHz in band 1, 6.66 GHz in band 5, duty over 0.5 to 1.3 ns, schematic) gave the duty shifts below for +40 mV on one device. The single-fin ring gate devices of clkbuf are the largest single terms, but the ring has 54 starving units.

| device | 4.10 GHz (%) | 6.66 GHz (%) |
|---|---|---|
| ring Nns1_1 | +1.615 | +1.128 |
| ring Nps1_1 | -1.144 | -0.822 |
| clkbuf Nringn | +2.251 | +2.310 |
| clkbuf Nringp | -2.254 | -2.265 |
| clkbuf Nmergen1 | -0.769 | -1.099 |
| clkbuf Noutn | -0.539 | -0.876 |

The same mismatch moves the oscillator's tuning. At tt the seeds run at anywhere from below 1.7 GHz to 7.8 GHz at the nominal 4 GHz band and vc, and need vc from 0.155 to 0.538 V to return to 4 GHz. Seed 6 at tt tunes from 2.87 GHz at vc = 0.42 V to 11.06 GHz at 0.45 V in band 0, about 270 GHz/V against 15 GHz/V nominal. The V-I converter and bias therefore do not hold the pinned point under this mismatch, which bears on the band plan and on the loop gain as well as on this bench.

## Fix

Not fixed. The duty rows stay on the pending list with the figures above. A corrector in clkbuf sees only ring2, so it has to be a feedback loop that senses the output duty and trims one edge. Its sensing devices carry the same 20 mV offset and need unit averaging of their own, and its settling over tens of cycles is expected to lengthen every 0.7 ns seed run several times over, which the CPU budget of the sign-off run does not allow at 30 seeds and three corners. Removing the spread at its source (starving devices out of weak inversion, or more units per stage) is a change to the ring.
