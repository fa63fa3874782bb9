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

The duty rows and the rows of seeds unserved, count margin and loop gain stay on the pending list. The unit converter and bias at the end of this section leave one seed unserved at tt, and the figures above are from the tree before it. Two of the three changes below are to the analog design, not to the bench:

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


### Screen of the converter and bias

The tuning terms were ranked first at tt on the schematic of this tree, with the oscillator deck
of the duty bench and every device's delvtrand a deck parameter (scratch runs screen-tt and
blocks-tt, outside the project). Each device of the bias and the converter, and one unit of each
unit group of the converter and the ring, took +20 mV alone, and the oscillator ran at the
nominal 4 GHz point (band 0, vc = 0.356 V), the 7 GHz point (band 3, vc = 0.365 V) and at
vc = 0.30 and 0.40 V in both bands. A line through the three points of a band gives its gain and
its intercept V0 (nominal 15.14 GHz/V and 0.091 V in band 0, 23.72 GHz/V and 0.071 V in band 3).
For a unit group, the last column is the shift of one unit times the square root of the group's
count, the sigma of the whole group.

| Device | Instances | 4 GHz point | 7 GHz point | Gain, band 0 | V0, band 0 | Gain, band 3 | V0, band 3 | Sigma at 4 GHz |
|---|---|---|---|---|---|---|---|---|
| viconv Npc, R1 copy | 1 | +34.9% | +21.5% | +8.0% | -65.5 mV | -3.4% | -75.5 mV | 34.9% |
| viconv Nps, R1 source | 1 | -31.3% | -21.8% | -12.9% | +55.2 mV | -1.6% | +60.0 mV | 31.3% |
| viconv Ndn1, vn diode unit | 9 | -6.5% | -4.7% | -3.8% | +7.4 mV | -1.6% | +9.2 mV | 19.6% |
| bias Np1 | 1 | -10.5% | -8.1% | +3.7% | +35.8 mV | +5.2% | +36.9 mV | 10.5% |
| viconv Nvc1, vp copy unit | 9 | +3.1% | +2.2% | +1.4% | -4.4 mV | +0.5% | -4.8 mV | 9.4% |
| bias Nn1, bias diode | 1 | +8.6% | +6.5% | -2.4% | -29.7 mV | -3.6% | -30.5 mV | 8.6% |
| bias Np2 | 1 | +8.6% | +6.4% | -2.4% | -29.6 mV | -3.6% | -30.5 mV | 8.6% |
| viconv Nr2, I_R2 base | 1 | -8.2% | -4.0% | +1.0% | +24.2 mV | +1.6% | +16.3 mV | 8.2% |
| viconv Nib, follower pair | 1 | +7.6% | +6.7% | +1.0% | -17.4 mV | -0.4% | -21.1 mV | 7.6% |
| viconv Ndp1, vp diode unit | 9 | -2.5% | -1.8% | -1.2% | +3.5 mV | -0.5% | +3.6 mV | 7.5% |
| viconv Nia, follower pair | 1 | -7.4% | -6.7% | -0.7% | +17.8 mV | +0.5% | +21.2 mV | 7.4% |
| ring Nns1_1, nmos starving unit | 27 | +1.3% | +0.9% | +0.7% | -1.3 mV | +0.2% | -1.9 mV | 6.5% |
| bias Nn2 | 1 | -4.5% | -3.4% | +1.5% | +15.5 mV | +2.1% | +15.8 mV | 4.5% |
| viconv Npb, follower load | 1 | -4.4% | -4.0% | -0.6% | +10.4 mV | +0.1% | +12.4 mV | 4.4% |
| ring Nps1_1, pmos starving unit | 27 | +0.8% | +0.6% | +0.4% | -1.2 mV | +0.1% | -1.3 mV | 4.4% |
| viconv Npa, follower load | 1 | +4.2% | +3.8% | +0.3% | -10.4 mV | -0.3% | -12.3 mV | 4.2% |
| viconv Nmin, Npmc, Npm | 1 each | +2.3, +2.1, -1.7% | +1.1, +1.0, -0.8% | under 0.5% | 5 to 7 mV | under 0.6% | 3 to 5 mV | 2.3% |

The band-step devices move only band 3 (Nzd +2.8%, Nzpc -2.6%, Nr2b1 -2.3%, Nzc -2.2%, Nzpd and
Nrp2 +1.9%, Nzp -1.5%, Nr2b0 -1.2% at the 7 GHz point), and every other device (switches, tail,
enable, start-up and power-down devices, the ring's inverters) moves either point by under 0.5%.
An offset mostly moves V0, not the gain: the copy and source move the line by 55 to 75 mV, the
bias core by 15 to 37 mV and the follower by 10 to 21 mV.

The offsets of each of the 30 seeds of the duty bench, applied to one block at a time at the same
two points, put the tuning error in the converter (run blocks-tt). The figures are the seed's
frequency against the nominal one, and a 0 is a stopped ring.

| Seed | Unserved at | 4 GHz point: all, bias, viconv, ring, clkbuf | 7 GHz point: all, bias, viconv, ring, clkbuf |
|---|---|---|---|
| 5 | 4 GHz | 0.80, 0.79, 0.96, 1.03, 1.00 | 0.93, 0.82, 1.05, 1.01, 1.00 |
| 8 | 7 GHz | 0.62, 0.92, 0.65, 1.06, 1.00 | 0.59, 0.94, 0.63, 1.02, 1.00 |
| 9 | 4 GHz | 1.75, 1.13, 1.68, 0.98, 1.00 | 1.44, 1.10, 1.40, 0.96, 1.00 |
| 10 | 4 GHz | 1.64, 0.85, 1.67, 1.07, 1.00 | 1.38, 0.88, 1.41, 1.04, 1.00 |
| 11 | 4 GHz | 1.88, 1.03, 1.70, 1.13, 1.00 | 1.56, 1.02, 1.48, 1.08, 1.00 |
| 12 | 4 GHz | 1.65, 0.99, 1.56, 1.09, 1.00 | 1.39, 0.99, 1.35, 1.05, 1.00 |
| 13 | 7 GHz | 0.42, 0.98, 0.41, 1.01, 1.00 | 0.51, 0.98, 0.51, 0.99, 1.00 |
| 15 | 7 GHz | 0.48, 1.08, 0.38, 1.07, 1.00 | 0.55, 1.06, 0.46, 1.05, 1.00 |
| 16 | 4 GHz | 0.64, 0.94, 0.66, 1.05, 1.00 | 0.71, 0.95, 0.74, 1.03, 1.00 |
| 25 | 4 GHz | 1.67, 1.13, 1.51, 1.11, 1.00 | 1.33, 1.10, 1.24, 1.04, 1.00 |
| 27 | both | 0, 0.84, 0, 1.14, 1.00 | 0, 0.87, 0, 1.08, 1.00 |
| 29 | 4 GHz | 1.95, 1.14, 1.67, 1.13, 1.00 | 1.55, 1.10, 1.40, 1.07, 1.00 |
| all 30, log sigma | | 0.544, 0.118, 0.534, 0.054, 0.001 | 0.352, 0.092, 0.363, 0.054, 0.001 |

The unserved seeds fall in two groups. Seeds 9 to 12, 25 and 29 run 51 to 95% fast at the 4 GHz
point with no band below band 0, and seeds 8, 13, 15 and 27 run slow enough that band 7 misses
7 GHz or the ring stops, both from the converter. Seeds 5 and 16 are not far off, but their
search ended on a count under 53 after the step from band 0 or band 1 (see the note on the band
step against the count bounds).

### Unit converter and bias

The converter and bias were then given unit instances where the screen puts the largest terms,
with the total fins, lengths and types of each device kept, so that the nominal circuit and its
currents do not move: the R1 source and copy in sixteen units each, the vn diode in 27 units and
the vp copy and diode in eighteen, the follower's pair and load and the beta multiplier's four
devices in four units each, and the I_R2 base mirror in four. The ring and clkbuf are unchanged,
so the bench's known-answer offset shift holds (1.654% against 1.645%). Each attempt is the duty
bench at tt (30 seeds, schematic).

| Attempt | Run | seeds_unserved | count_margin_min | Band, 4 GHz | Band, 7 GHz | Kvco/N against nominal, 4 GHz | Kvco/N, 7 GHz | Open duty | cpu_s | Kept |
|---|---|---|---|---|---|---|---|---|---|---|
| this tree before the change | duty-tt-base | 12 | -53.00 | 0 to 7 | 0 to 7 | 0.904 to 1.984 | 0.607 to 1.795 | 41.00 to 70.86% | 441 | |
| units in the converter and bias | duty-tt-u1 | 1 | -0.81 | 0 to 2 | 1 to 7 | 0.838 to 1.464 | 0.830 to 1.614 | 40.99 to 68.73% | 663 | yes |

With the units, no seed stops and every seed but one is served, and the spread of the seeds'
frequency at the tap against the nominal frequency of their searched band fell from a log sigma of
0.45 to 0.17 at 4 GHz and from 0.38 to 0.16 at 7 GHz (0.65 to 1.25 times nominal, runs duty-tt-base
and duty-tt-u1). The one unserved seed ends in band 0 on a count of 52.2, in the gap of the first
band step. The vco bench's rows are unchanged at tt, ss, ff and slow and cold (runs vco-tt-u1,
vco-ss-u1, vco-ff-u1, vco-sc-u1), because the nominal circuit is the same.

The bench then read every short run from the second crossing after the kick (see the note on
the first edge of the duty bench's short runs), and with the pump trimmed at its output (which
the duty bench does not contain) it ran at all three corners (runs duty-tt, duty-ss and duty-ff
of `signoff sim signoff/adaslope.toml duty`, schematic, corrector at its reset trim):

| Corner | seeds_unserved | count_margin_min | Band, 4 GHz | Band, 7 GHz | Kvco/N against nominal | Open duty | Ring starts retried | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | -1.11 | 0 to 2 | 1 to 7 | 0.841 to 1.573 | 40.98 to 67.89% | | 801 |
| ss | 4 | -6.66 | 0 to 3 | 4 to 7 | 0.843 to 1.316 | 39.10 to 69.90% | 21 | 1176 |
| ff | 6 | -7.52 | 0 | 0 to 7 | 0.818 to 2.068 | 39.01 to 64.19% | | 910 |

No seed stops at any corner (12, 10 and 15 seeds were unserved before the units, with rings that
stopped at tt and ss). The bench names each unserved seed with its search:

| Corner | Seed, target | Final count | Band | Bands counted | Cause |
|---|---|---|---|---|---|
| tt | 19, 4 GHz | 51.89 | 0 | 4 2 1 0 | gap of the first band step |
| ss | 6, 4 GHz | 52.75 | 0 | 4 2 1 0 | gap of the first band step |
| ss | 11, 4 GHz | 51.15 | 0 | 4 2 1 0 | gap of the first band step |
| ss | 17, 7 GHz | 49.50 | 7 | 4 6 7 7 | highest band slow at the tap |
| ss | 27, 7 GHz | 46.34 | 7 | 4 6 7 7 | highest band slow at the tap |
| ff | 5, 4 GHz | 50.33 | 0 | 4 2 1 0 | gap of the first band step |
| ff | 14, 4 GHz | 104.45 | 0 | 4 2 1 0 | lowest band fast: 6.53 GHz at the tap |
| ff | 16, 4 GHz | 104.52 | 0 | 4 2 1 0 | lowest band fast: 6.53 GHz at the tap |
| ff | 4, 7 GHz | 51.89 | 1 | 4 2 1 1 | gap of the step from band 1 to band 2 |
| ff | 11, 7 GHz | 50.14 | 0 | 4 2 1 0 | gap of the first band step |
| ff | 20, 7 GHz | 51.87 | 3 | 4 2 3 3 | gap of the step from band 3 to band 4 |

A gap seed ends under the low bound of 53 because the next band's count is over 64 (see the note
on the band step against the count bounds). Its frequency at the tap is 0.78 to 0.82 of the
target, and the two slow seeds at ss in band 7 run at 0.72 and 0.77 of 7 GHz. At the nominal
gains of 15 to 24 GHz/V these targets lie about 50 to 100 mV above the tap, which is inside the
window for most of them (the tap is 0.08 to 0.12 V under the window's top). These nine are a
matter of the bounds, which do not depend on the band; whether bounds from each band's V0 and
the controller's neighbour step serve every one of them is for the bench to show once they are
built. The two fast seeds
at ff are not: band 0 runs them at 6.53 GHz at the tap (0.3675 V), and 4 GHz lies about 0.15 V
lower, below the window. The band plan's coverage at the low end at ff (the nominal 4 GHz lock is
at 0.310 V in band 0, 60 mV above the window's bottom) does not hold three sigma of the residual
spread, and the plan was not changed here.

The units are not free in CPU time. The duty bench at tt took 663 CPU-s against 441 before, and
every bench that carries the converter pays in proportion. The largest remaining terms are still
the R1 copy and source (about 12% at 4 GHz), the vn diode (11%), the vp copy and diode (8%), the
bias core (8%) and the ring's own starving units (8%), each of which would need about twice its
instances again to halve its share. The gain spread (up to 1.61 times nominal) is left for a pump
trim, and the open duty is the corrector's to remove.

## Bench

The bench replays the sequencer's search on frequencies simulated at the preset tap. One count window holds 64 f / (N x 250 MHz) feedback edges, with N = 16 at 4 GHz and 28 at 7 GHz, so the band 4 run of a seed serves both targets, and a band is run only when some target's search asks for it. The bounds of the final count are read from the sequencer's source. A seed whose final count lies outside them, or whose target lies beyond a window end in the searched band, is unserved and has no duty. vc is then stepped from the tap point toward the target (1% tolerance), and Kvco is the slope between the lock run and a second run within 30 mV of it. Each run lasts 2.4 periods of the slowest frequency that it must read after 0.1 ns, at a 2 ps step, and is read from the second crossing of out after 0.1 ns.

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
stopped by its 20-minute limit, which was then raised to 60 minutes and is now 150. At ff it stopped in the second trim
run, where one served point at trim 0.269 V gave under two cycles of out, so a trim step that
large (the step is clamped at 0.1 V from VDD/2) moves the merge gate's edge far enough to lose
pulses. The cause was not looked into further, and the corrected duty was recorded at tt only.

The bench then gained three aids for these stops: a second trim run that loses pulses runs again
at half the step, down to the least step; a point that fails from every ring start takes its own
operating point in steps of its offsets and holds every node there at the start of its transient;
and a point that still moves after 12 ns runs for 24 ns. With the unit converter and bias, the
pump trimmed at its output and the short runs read from the second crossing, `make duty-settled`
gave the figures below (runs duty-settled/CORNER, schematic, 30 seeds at 4 and 7 GHz):

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1, the tree before the unit converter | 47.88 to 52.84% | stopped by the time limit | stopped: a trim run at 0.269 V lost the pulses of out |
| 2, this tree | 47.91 to 52.82%, sigma 1.05 and 1.07% at 4 and 7 GHz, 4115 CPU-s | 47.62 to 52.93%, sigma 0.82 and 1.28%, 4416 CPU-s | stopped: one point's 12 ns corrector run ended on a time step too small at node en from every ring start and from its own operating point |
| 3, and a 1 ps retry of a point that fails from every start | | | 48.13 to 52.62%, sigma 0.97 and 1.09%, 5368 CPU-s; 4 points ran at 1 ps (in the 12 ns corrector runs 13 of 37 points stopped on a time step too small at node en from the first ring start) |

At tt and ss every served point held within 0.1% over its last nanosecond (largest 0.0998% and
0.0952%), the longest corrector run was 12 and 24 ns, and the worst seed settled within 1% of its
duty in 6.87 and 13.08 ns from reset. The run from reset and the run from the near-settled start
agreed within 0.026% at tt and 0.496% at ss. At ff every served point held within 0.0985%, the
longest run was 12 ns, the worst seed settled in 5.94 ns, and the two runs agreed within 0.630%. The failing point at ff completed its 12 ns run at
a 1 ps step in a separate run of the same deck (the kit's step for ASAP7), which the bench now
tries before it takes a point's own operating point.

The recovery aids of the earlier bench are kept, because the present converter and bias still need them at ss: a point whose operating point fails under the ring kick is run again from other ring starts (start_retries, 29 at ss), and a point that fails from every start takes its operating point in steps of its offsets (guided_points, none in these runs).
