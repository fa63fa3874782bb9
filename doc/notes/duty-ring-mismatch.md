# Output duty under mismatch

## Failure

The duty bench (signoff sim signoff/adaslope.toml duty, schematic) adds a threshold offset of 20 mV sigma to every device and judges each of 30 seeds as the product would. The seed's band is the one that the sequencer's search picks from counts at the preset tap (vc = VDD/2), and vc is then tuned inside the 0.25 to 0.45 V window to 4 GHz and 7 GHz. Before the duty-cycle corrector was in clkbuf (commit 1bd201a of the bench, tt and ss), the output duty spread far beyond 45 to 55%, the search left seeds without a band, and the loop gain at lock moved far beyond the 0.75 to 1.3 that the loop budget allows.

| Corner | duty, least | duty, greatest | sigma 4 GHz | sigma 7 GHz | seeds unserved | least count margin | Kvco/N against nominal |
|---|---|---|---|---|---|---|---|
| tt | 40.84% | 59.55% | 5.19% | 4.63% | 12 | -53 | 0.604 to 1.988 |
| ss | 41.43% | 58.04% | 4.21% | 3.96% | 11 | -53 | 0.604 to 2.100 |

ff was not run with the search. A count margin of -53 is a ring that runs too slowly at the tap to give one whole cycle in the run, which the bench reads as a count of 0. In the earlier bench, which kept every seed in the nominal band, the duty spread from 40.37 to 75.96% at tt, 41.48 to 58.21% at ss and 38.23 to 100% at ff, where a stopped ring held out high.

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

Not fixed, and the duty rows and the rows of seeds unserved, count margin and loop gain stay on the pending list with the figures above. Two of the three changes below are to the analog design, not to the bench:

- The V-I converter and the bias are built from single large devices (the follower pair, its mirror load, the source and its copy, the I_R2 mirrors, the beta multiplier). Under an offset of 20 mV a device, the pinned point and the converter's gain move far enough that the oscillator's tuning no longer follows the band plan. These devices need the nine-unit construction that the starving devices already have, and the follower needs headroom for an offset source device.
- The ring's starving units run in weak inversion at 4 to 7 GHz. Moving them toward strong inversion (fewer fins or longer devices at the same current) lowers the current error per millivolt of offset.
- clkbuf now has a duty-cycle corrector that averages out, integrates its difference from VDD/2 on trim and starves the merge gate from both rails. It removes the ring's duty error, but not the seeds that no band serves or the spread of the loop gain, which come from the converter and the bias.

Each of these changes the oscillator, so the jitter budget, the loop design and every corner must be run again after it.

### Attempts on the converter, bias and ring

The converter, the bias and the ring were then reworked so that copied currents run above weak
inversion and unit instances sit where an offset sets an uncalibrated figure (the follower's
input pair and load in eight units a device, the ring's starving units and the vp copy in nine).
The notes on ring overdrive against top-band headroom, on the bias reference at 0.1 V of
overdrive and on the V-I source and copy in weak inversion give the steps. Each attempt below is
the duty bench at tt (signoff sim duty --corner tt, schematic, 30 seeds), ring alone with the
buffer of this tree and no corrector. The untuned frequencies are the seeds' frequencies at the
nominal band and vc of the 4 GHz and 7 GHz points.

| Attempt | Run | Duty, 4 GHz | Duty, 7 GHz | Sigma 4 / 7 GHz | Untuned at 4 GHz | Untuned at 7 GHz | Stopped 4 / 7 GHz | Off target 4 / 7 GHz |
|---|---|---|---|---|---|---|---|---|
| before | duty-tt-before | 40.37 to 75.96% | 40.84 to 59.20% | 7.00 / 4.88% | 0 to 7.81 GHz | 0 to 10.96 GHz | 2 / 1 | 18 / 15 |
| follower units, bias diode and mirrors at 0.1 V, ring units of 7 and 14 fins | duty-tt-r3 | 44.98 to 60.90% | 43.97 to 55.58% | 3.46 / 2.93% | 0 to 7.16 GHz | 0 to 10.00 GHz | 3 / 0 | 16 / 14 |
| and the source split by band segment | duty-tt-r4 | 45.03 to 56.21% | 44.02 to 55.05% | 2.90 / 2.83% | 0 to 6.07 GHz | 4.05 to 8.60 GHz | 1 / 0 | 13 / 9 |
| and ring units of 10 and 20 fins | duty-tt-r5 | 44.27 to 57.29% | 44.27 to 56.21% | 3.29 / 3.19% | 0 to 6.40 GHz | 4.20 to 9.38 GHz | 1 / 0 | 14 / 6 |
| and ring units of 12 and 24 fins, wider source segments (last attempt) | duty-tt-r7 | 43.86 to 60.90% | 44.31 to 56.82% | 3.98 / 3.40% | 0 to 6.83 GHz | 4.00 to 9.92 GHz | 1 / 0 | 14 / 6 |

In every reworked run the bench stopped on its hand-set offset check after printing these figures, because one unit of the reworked ring moves the duty by 0.62 to 0.90% instead of the 1.645% that the check expects at tt. The known shifts of the check must be measured again at tt, ss and ff for this ring.

The duty spread of the ring and buffer fell by about half and the 7 GHz seeds no longer stop, but
the tuning spread is still far from the band plan. An operating point of the seeds at their
nominal 4 GHz band and vc (scratch deck with the bench's offsets, run duty-tt-r4) shows why: the
current of the bias reference diode ranges from 9 to 57 uA against 33 uA nominal, because the
beta multiplier's core pair sets its current from 75 mV across Rb, and the ratio of the R1 copy
to its source still spans 0.64 to 1.47 at 0.14 V of overdrive. Both enter I_R2, Imin and the vn
current without calibration inside a band. The duty rows stay on the pending list.

The rework was not kept. With it the pin bench's worst move of vc from -40 to 125 C rose to
27.7 mV at ss (band 7) against at most 25 mV, a row that the present converter meets (6.2 mV),
the overdrive rule still held only near the top of the range (the ring's units and the V-I
source segments at 0.03 to 0.08 V at band 0, vc = 0.25 V, slow and cold), and the converter
and bias gained 35 instances. The figures above are from its runs, not from this tree.


## Bench

The bench replays the sequencer's search on frequencies simulated at the preset tap. One count window holds 64 f / (N x 250 MHz) feedback edges, with N = 16 at 4 GHz and 28 at 7 GHz, so the band 4 run of a seed serves both targets, and a band is run only when some target's search asks for it. The bounds of the final count are read from the sequencer's source. A seed whose final count lies outside them, or whose target lies beyond a window end in the searched band, is unserved and has no duty. vc is then stepped from the tap point toward the target (1% tolerance), and Kvco is the slope between the lock run and a second run within 30 mV of it. Each run lasts 1.7 periods of the slowest frequency that it must read after 0.1 ns, at a 2 ps step.

With the corrector in clkbuf, each locked point runs once more at a second trim, and its integrator starts at the trim that the two short runs put at 50% with the average at VDD/2. The point runs 3 ns, and again for 6 and 12 ns from the same start while the mean duty of its last nanosecond differs by more than 0.1% from the nanosecond before. One run of 20 ns from the reset state (trim at VDD/2) is made for the nominal circuit at 4 GHz and for the seed that needs the largest trim, and its final duty is compared with the duty from the near-settled start.

The near-settled start is not yet near enough. In a 20 ns run from reset at tt the nominal circuit's duty swung from 50.45% to 49.68% at 3 ns and settled near 50.13% only after about 12 ns, with trim at 0.3555 V, while the two short runs had put 50% at 0.3542 V. In the first 0.5 ns the integrator moves trim by several millivolts, so the duty of a short run already includes part of its own correction and the interpolated start misses the settled trim. In a run of three seeds at tt, with runs of 2.5 ns and spans of 0.5 ns, the nominal point ended 0.53% away from its run from reset. With spans of 1 ns and runs of up to 12 ns the full run at tt agreed with its runs from reset within 0.023% (nominal 50.111% against 50.134%, seed 19 at 7 GHz 48.837% against 48.832%), but 37 of the 49 locked points still moved by more than 0.1% after 3 ns and 32 after 6 ns, and the bench took 2266 CPU-seconds. The start has to include the integrator's own state (its rate at each trim with the average at its own mean) before the corrector runs can be held to 2 or 3 ns.

| Figure at tt, with the corrector | 4 GHz | 7 GHz |
|---|---|---|
| duty, least and greatest, corrected | 47.90 to 52.13% | 47.88 to 52.84% |
| duty sigma, corrected | 1.13% | 1.26% |
| duty, least and greatest, at the reset trim | 41.87 to 64.37% | 41.00 to 70.86% |
| nominal duty, corrected | 50.11% | 50.27% |
| seeds unserved | 9 | 4 |
| Kvco/N against nominal | 0.904 to 1.984 | 0.607 to 1.795 |

The largest move over the last nanosecond was 0.0996%, and the seed that needed the largest trim settled within 1% in 7.26 ns from reset.

At tt the search took about 280 s of the bench's wall time, the tuning 150 s, the second trim run 90 s, the corrector runs of 3, 6 and 12 ns 360, 500 and 800 s, and the two runs from reset 90 s (file times of the run above). Even with every point settled in one 3 ns run, the search, tuning and trim runs alone would come to about 520 s.

A bench that placed each short run's duty at its mean trim and then ran every open point for 3 ns at a time, with trim and the average starting where the run before ended, was tried at tt and stopped after its second corrector run. After the first 3 ns, 43 of the 49 locked points still moved by more than 0.1% over the last nanosecond (up to 1.45%), and after 6 ns the first eight points still moved by 0.09 to 0.98%. Each run starts the ring from its kick, and in the first 0.5 ns of every run the average rises by 10 to 15 mV and trim by 1 to 5 mV before out cycles evenly, so every run adds a fresh disturbance of about 0.5% of duty that the loop takes several nanoseconds to remove. The average then settles 10 to 15 mV below VDD/2 near 49% duty, not at the duty times VDD. A start near the settled state therefore has to allow for this kick, or the drift runs have to be long enough to remove it, and the bench keeps the latter.

The corrector's settling runs take about 2300 CPU-s a corner, which all of CI cannot spend on
this bench, so the duty bench of the sign-off stops after the open duty of every seed at the
corrector's reset trim (514 CPU-s at tt) and prints no duty row figure, and `make duty-settled`
runs the whole bench with the corrector settled at every corner outside CI.

The first `make duty-settled` run of this tree gave no figure at ss or ff. At ss the bench was
stopped by its 20-minute limit, which is now 60 minutes. At ff it stopped in the second trim
run, where one served point at trim 0.269 V gave under two cycles of out, so a trim step that
large (the step is clamped at 0.1 V from VDD/2) moves the merge gate's edge far enough to lose
pulses. The cause was not looked into further, and the corrected duty is recorded at tt only.

The recovery aids of the earlier bench are kept, because the present converter and bias still need them at ss: a point whose operating point fails under the ring kick is run again from other ring starts (start_retries, 29 at ss), and a point that fails from every start takes its operating point in steps of its offsets (guided_points, none in these runs).
