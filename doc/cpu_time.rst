CPU time of the sign-off
========================

The clean-clone run of `.ci/run` on commit 450010d, with an empty HOME, on the same idle 8-core
machine, ended in SIGNOFF OPEN (49 of 52 specification items met, faults 6 of 6) with the same
figures as the run of f0c6efe below, whose work it repeats with the datasheet generator tidied, and
took 24.9 minutes of wall time and 137.1 CPU-minutes (user 8173 s, system 53 s), under the 150
CPU-minutes that CI must stay under.

The clean-clone run of `.ci/run` on commit f0c6efe, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (49 of 52 specification items met, the three misses on
the pending list; faults 6 of 6) and took 22.3 minutes of wall time and 119.1 CPU-minutes (user
7098 s, system 49 s), under the 150 CPU-minutes that CI must stay under. Its work is that of the
run of 44e1180 below, and the sign-off printed the same figures. The benches' own CPU times (cpu_s,
seconds, at tt, ss and ff) were: vco 48.6, 48.4, 47.9; duty 626.8, 580.5, 676.7; buffer 21.4, 20.2,
21.6; buffer_mismatch 179.3, 175.5, 178.6; model 163.3, 167.9, 156.8; loop 603.2, 543.7, 575.2; pin
133.3, 135.3, 142.0; preset 17.0, 18.3, 17.3; pump 0.8, 1.0, 1.4; pump_mismatch 134.6, 70.3, 193.7;
logic 103.6 and flow 231.8, 6036 s in all, against 8734 s in the run of 44e1180. The faults took
338 s. The release run of 21a477b (`make release` on a clean clone, the sign-off alone without the
unit tests, the package bench and the lint) took 22.0 minutes of wall time and 123.5 CPU-minutes.
Over the last four runs the same work has taken 119.1 to 168.6 CPU-minutes, so the machine's spread
between runs is larger than the budget's margin, and the cut of about a fifth that the run of
44e1180 called for is still wanted. The duty and loop benches take 60% of the benches' time.

The clean-clone run of `.ci/run` on commit 44e1180, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (49 of 52 specification items met, the three misses on
the pending list; faults 6 of 6) and took 30.7 minutes of wall time and 168.6 CPU-minutes (user
10046 s, system 72 s). That is over the 150 CPU-minutes that CI must stay under. Its work differs
from the run of 1a979c0 below only in the package bench's choices and lint, which come from the
chooser, and the sign-off printed the same items, notes and figures, and the package bench
the same lock times. Every bench took 15 to 45% more CPU time than
in that run, an hour earlier (cpu_s at tt, ss and ff): vco 59.7, 56.4, 61.5; duty 899.3, 855.5,
982.6; buffer 29.7, 31.5, 31.7; buffer_mismatch 247.9, 232.3, 267.1; model 220.0, 225.3, 209.8;
loop 865.2, 794.1, 853.8; pin 206.0, 214.4, 213.7; preset 18.6, 18.7, 20.4; pump 1.2, 1.0, 1.4;
pump_mismatch 204.7, 108.9, 289.4; logic 157.1 and flow 355.5, 8734 s in all, against 7215 s. The
faults took 399 s. The spread of the machine between runs of the same work is therefore larger
than the margin to the 150 CPU-minutes, which the last four runs left at 5 CPU-minutes or less.
The sign-off does not meet the 150 CPU-minutes on this machine with certainty until its work is
cut by about a fifth. The duty and loop benches take 60% of it.

The clean-clone run of `.ci/run` on commit 1a979c0, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (49 of 52 specification items met, the three misses on
the pending list; faults 6 of 6) and took 28.1 minutes of wall time and 145.5 CPU-minutes (user
8664 s, system 67 s), under the 150 CPU-minutes that CI must stay under. The benches' own CPU
times in that run (cpu_s, seconds, at tt, ss and ff) were: vco 41.6, 39.0, 43.2; duty 800.3,
742.0, 879.0; buffer 20.8, 20.0, 21.8; buffer_mismatch 191.5, 188.9, 188.6; model 158.3, 170.9,
152.3; loop 679.7, 601.9, 699.2; pin 184.2, 189.2, 206.1; preset 20.4, 17.9, 19.6; pump 1.0, 0.8,
1.3; pump_mismatch 201.4, 105.0, 282.4; logic 111.8 and flow 234.8, 7215 s in all. The six
faults took 482 s. The other 1033 s hold the set-up, the unit tests, the packaged model's bench
(35 Icarus runs, about 66 CPU-s when it was run alone), its lint at seven parameter files, and
the sign-off's own work outside the benches, which the run does not split. Against the run of
1bb1237 below, the packaged model's bench and lint are the new work, and the total rose by 0.7
CPU-minutes, within the machine's spread between runs of the same work.

The clean-clone run of `.ci/run` on commit 1bb1237, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (49 of 52 specification items met, the three misses on
the pending list; faults 6 of 6) and took 26.6 minutes of wall time and 144.8 CPU-minutes (user
8599 s, system 87 s), under the 150 CPU-minutes that CI must stay under. The benches' own CPU
times in that run (cpu_s, seconds, at tt, ss and ff) were: vco 50.3, 44.5, 49.4; duty 864.0,
757.2, 782.8; buffer 25.2, 25.0, 25.8; buffer_mismatch 212.2, 201.2, 205.1; model 177.6, 186.3,
175.1; loop 709.4, 641.1, 745.1; pin 203.2, 186.0, 185.0; preset 22.0, 17.0, 17.4; pump 2.1,
1.1, 1.4; pump_mismatch 253.2, 100.1, 201.9; logic 129.7 and flow 255.2. The six faults took
416 s.

Against the run of afb5244 below, the benches whose work did not change (vco, buffer,
buffer_mismatch, model, pin and preset) took a fifth to a third more CPU time, the machine's
own spread between runs of the same work. The new work is the
pump bench under mismatch (555 CPU-s over three corners, most of it the 31 operating points of
the pump with its units, each of which needs gmin stepping) and the duty bench's 31 pump runs
of its seeds (about 300 CPU-s over three corners beyond that spread), about 14 CPU-minutes in
all. On the machine of the run of afb5244 the sign-off would take about 120 CPU-minutes. Skipping
Newton's first attempt and cutting the gmin steps halved each operating point's time, but it read
the current 1% off at the default tolerance and failed to converge at ff, passives high and slow
and cold with a tight one, and each group of units lumped as one device moved a seed's mean
current by up to 2%, so neither is used.

The clean-clone run of `.ci/run` on commit afb5244, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (43 of 46 specification items met, the three misses on
the pending list; faults 6 of 6) and took 19.9 minutes of wall time and 105.9 CPU-minutes (user
6276 s, system 81 s), under the 150 CPU-minutes that CI must stay under. The benches' own CPU
times in that run (cpu_s, seconds, at tt, ss and ff) were: vco 39.7, 35.5, 42.5; duty 556.7,
534.6, 598.7; buffer 20.9, 21.2, 20.9; buffer_mismatch 168.5, 172.2, 176.4; model 148.4, 150.3,
139.9; loop 582.6, 522.7, 570.0; pin 138.9, 141.3, 139.2; preset 14.5, 14.1, 13.5; pump 1.0,
0.8, 0.9; logic 107.9 and flow 249.6, 5323 s in all. The six faults took 1007 s (model at three
corners 328 s, flow 268 s, logic twice 234 s, vco at three corners 118 s, buffer at three
corners 59 s) and the unit tests and set-up the other 26 s.

Against the run of ebf7951 below, which took 145.1 CPU-minutes, the buffer bench under
mismatch fell from 872 to 517 CPU-s on clkbuf reworked for the slow-cold crossing (its hold
runs were not counted against the earlier run's). The other benches did about the same work
(the loop bench's runs end within a cycle of where they ended then), and most took a quarter to a third less CPU time in this run (the duty bench 1690 against 2296 CPU-s, the loop
bench 1675 against 2254), which is more than the spread of a tenth to a sixth that the machine
showed between runs of the same work before. The margin to the 150 CPU-minutes is therefore
taken from the run of ebf7951, about 5 CPU-minutes, plus the 6 CPU-minutes that the buffer bench
under mismatch saves. The clean-clone run of 41a1a99 just before, which missed two loop rows
(note on the loop bench's start frequency), took 21.1 minutes and 108.3 CPU-minutes.

The clean-clone run of `.ci/run` on commit ebf7951, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (42 of 45 specification items met, the three misses on
the pending list; faults 6 of 6) and took 26.7 minutes of wall time and 145.1 CPU-minutes (user
8614 s, system 90 s), under the 150 CPU-minutes that CI must stay under so that it also finishes
on a 2-core machine. The benches' own CPU times in that run (cpu_s, seconds, at tt, ss and ff)
were: vco 61.0, 51.3, 60.6; duty 742.9, 754.7, 798.0; buffer 27.9, 24.6, 28.4; buffer_mismatch
275.9, 277.5, 318.6; model 203.5, 210.9, 196.7; loop 811.2, 646.2, 796.7; pin 214.5, 202.6, 200.4;
preset 16.6, 17.4, 18.1; pump 1.2, 1.1, 1.4; logic 148.7 and flow 296.4, 7405 s in all. The six
faults took 1275 s (model at three corners 444 s, flow 296 s, logic twice 294 s, vco at three
corners 161 s, buffer at three corners 80 s) and the unit tests and set-up the other 24 s.

Against the run of da09008 below, the duty bench fell from 3442 to 2296 CPU-s. Its points now
start the dividers' nodes at the nominal's values, so that at ss no operating point needs gmin or
source stepping (the duty bench at ss went from 1716 to 755 CPU-s), and band 7's end runs are
shorter (note on the operating points of the duty bench at ss). No other bench changed between
the two runs, and every figure that they print is the same. Their CPU times still moved: the
model bench took 611 CPU-s against 737, and the same ss duty bench of this tree took 765 and 848
CPU-s in two runs alone on the machine an hour apart, with the same figures. CPU times on this
machine therefore move by a tenth to a sixth between runs of the same work, and the 4.9
CPU-minutes under the limit are within that spread.

The clean-clone run of `.ci/run` on commit da09008, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (42 of 45 specification items met, the three misses on
the pending list; faults 6 of 6) and took 43.1 minutes of wall time and 170.4 CPU-minutes (user
10128 s, system 96 s), over the limit. The benches' own CPU times in that run (cpu_s,
seconds) were: vco 60.7, 57.2, 67.4; duty 793.4, 1715.8, 932.8; buffer 28.6, 27.6, 30.4;
buffer_mismatch 314.6, 335.9, 328.7; model 245.0, 254.2, 237.8; loop 846.0, 666.0, 838.3; pin
172.5, 178.1, 199.1; preset 20.4, 19.2, 18.5; pump 1.5, 1.1, 1.8 (tt, ss, ff); logic 158.5 and
flow 294.2, 8845 s in all; the six faults, the unit tests and the set-up took the other 1379 s. Against the run of 0521807
below, the duty bench grew from 35 to 57 CPU-minutes: it now reads every seed in both end bands
for the tail rows (about a quarter of its simulated time) and its search runs read ring1 with
d2a checked. The clean-clone run of fee93d4, with the decoded band legs and other jobs running
beside it, took 171.6 CPU-minutes.

The table below is the earlier record.

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
0521807, with an empty HOME, on an 8-core machine that ran nothing else. The whole run took 29.0
minutes of wall time and 129.9 CPU-minutes (user 128.7, system 1.2), under the 150 CPU-minutes
that CI must stay under so that it also finishes on a 2-core machine. The run ended in SIGNOFF
OPEN, with only rows of the pending list failing, and all six planted faults, the layout fault
included, were caught. The last column is the clean-clone run of 4256636, before the control
window and the band plan of the notes on the control window and on the band range against the
mismatch tails.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
     - Run of 4256636, tt, ss, ff (s)
   * - vco
     - 46.6
     - 45.8
     - 50.6
     - 143.0
     - 50.1, 48.2, 57.2
   * - duty
     - 480.7
     - 1040.1
     - 594.0
     - 2114.8
     - 516.4, 1049.1, 632.2
   * - buffer
     - 24.5
     - 24.7
     - 27.0
     - 76.2
     - 26.1, 23.9, 26.2
   * - buffer_mismatch
     - 235.1
     - 244.2
     - 271.9
     - 751.2
     - 254.3, 271.3, 298.1
   * - model
     - 182.0
     - 194.8
     - 179.5
     - 556.3
     - 188.0, 205.4, 189.2
   * - loop
     - 719.6
     - 672.6
     - 676.3
     - 2068.5
     - 800.1, 390.5, 735.6
   * - pin
     - 167.2
     - 172.4
     - 160.3
     - 499.9
     - 170.1, 177.0, 178.9
   * - preset
     - 15.7
     - 15.9
     - 15.3
     - 46.9
     - 17.7, 19.0, 18.6
   * - pump
     - 1.0
     - 0.9
     - 1.0
     - 2.9
     - 1.3, 0.9, 1.2
   * - logic (no corners)
     - 122.3
     - 
     - 
     - 122.3
     - 148.4
   * - flow (no corners)
     - 245.7
     - 
     - 
     - 245.7
     - 275.0
   * - fault average_from_drive (buffer)
     - 26.8
     - 24.9
     - 23.1
     - 74.8
     - 23.0, 23.4, 21.0
   * - fault band2_switch_on_band1 (vco)
     - 46.0
     - 44.5
     - 47.2
     - 137.7
     - 42.8, 41.8, 48.0
   * - fault integrating_capacitor_tenth (model)
     - 127.1
     - 147.7
     - 123.6
     - 398.4
     - 136.2, 139.8, 129.3
   * - fault lock_sum_bound_three (logic)
     - 128.6
     - 
     - 
     - 128.6
     - 124.2
   * - fault trim_table_reversed (logic)
     - 129.3
     - 
     - 
     - 129.3
     - 123.9
   * - fault flow_derate_left_out (flow)
     - 277.5
     - 
     - 
     - 277.5
     - 257.2
   * - all benches
     -
     -
     -
     - 7774.0
     - 7880.6

The vco bench now judges the converter's headroom at both ends of the window, and the duty bench
counts the nominal circuit's end bands for the seeds' spread; both changes cost little. The duty
bench came down from 68 to 37 CPU-minutes in the run of 4256636, when clkbuf began to run in it
with each unit group as one device at the mean of its units' offsets, as on the buffer bench
under mismatch, and each point's operating point began to start from the nominal circuit's in
the same band (see the note on the CPU time of the duty bench). The same bench run alone or
beside seven others on this machine differed by about 19% (the buffer bench, 26.7 against
31.8 s), so the figures carry a spread of that size from the machine's load. The largest shares
are the duty bench (35 CPU-minutes), the loop bench (34) and the buffer bench under mismatch
(13).
