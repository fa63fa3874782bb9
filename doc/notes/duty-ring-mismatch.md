# Output duty under mismatch

## Failure

The duty bench (signoff sim signoff/adaslope.toml duty at tt, ss and ff, schematic) adds a threshold offset of 20 mV sigma to every device, runs each of 30 seeds at the band and vc that give 4 GHz and 7 GHz on the nominal circuit, and runs it once more inside the 0.25 to 0.45 V window where its own frequency points. The output duty spreads far beyond 45 to 55%, while the nominal duty is within 0.6% of 50% at every corner.

| Corner | nominal 4 GHz | nominal 7 GHz | least | greatest | sigma 4 GHz | sigma 7 GHz | seeds stopped | seeds off target by over 3% |
|---|---|---|---|---|---|---|---|---|
| tt | 50.27% | 49.93% | 40.37% | 75.96% | 7.00% | 4.88% | 2 and 1 | 18 and 15 |
| ss | 50.53% | 49.92% | 41.48% | 58.21% | 4.09% | 4.19% | 0 and 0 | 17 and 11 |
| ff | 50.02% | 49.71% | 38.23% | 100% | 11.16% | 10.93% | 4 and 1 | 19 and 17 |

A stopped seed is one whose ring runs under two cycles in the bench's 0.6 ns window at both of its runs, so that out holds one level and its duty reads 0 or 100%. The seed counts are given for 4 GHz and 7 GHz. Many seeds cannot be brought within 3% of the target in two runs, because their tuning is far from the nominal line (below).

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

Not fixed, and both duty rows stay on the pending list with the figures above. Three things would have to change, and each is a change to the analog design, not to the bench:

- The V-I converter and the bias are built from single large devices (the follower pair, its mirror load, the source and its copy, the I_R2 mirrors, the beta multiplier). Under an offset of 20 mV a device, the pinned point and the converter's gain move far enough that the oscillator's tuning no longer follows the band plan. These devices need the nine-unit construction that the starving devices already have, and the follower needs headroom for an offset source device.
- The ring's starving units run in weak inversion at 4 to 7 GHz. Moving them toward strong inversion (fewer fins or longer devices at the same current) lowers the current error per millivolt of offset.
- A duty-cycle corrector in clkbuf would have to be a feedback loop that senses the output duty and trims one edge. Its sensing devices carry the same offsets, and its settling over tens of cycles would lengthen every run of this bench several times over. It was not built.

Each of these changes the oscillator, so the jitter budget, the loop design and every corner must be run again after it.

## Bench

The bench keeps two numerical aids, both recorded in its output. A seed point whose operating point fails under the ring kick is run again from other ring starts (start_retries, 13 at ss and 21 at ff). At ff five points still ended in NaN from every start and solver option, while the same seed with its offsets scaled to 0.9 solved. Such a point takes its operating point in steps: the largest scale of its offsets that solves on its own is found, the offsets are raised from there to the seed's own with each step's node voltages as the next step's .nodeset, and the transient starts from the seed's own operating point with the ring kicked (guided_points). The .nodeset only sets Newton's first guess, so the point is the seed's own.
