CPU time of the sign-off
========================

The clean-clone run of `.ci/run` on commit da09008, with an empty HOME, on an 8-core machine that
ran nothing else, ended in SIGNOFF OPEN (42 of 45 specification items met, the three misses on
the pending list; faults 6 of 6) and took 43.1 minutes of wall time and 170.4 CPU-minutes (user
10128 s, system 96 s). That is over the 150 CPU-minutes that CI must stay under so that it also
finishes on a 2-core machine; it is not met. The benches' own CPU times in that run (cpu_s,
seconds) were: vco 60.7, 57.2, 67.4; duty 793.4, 1715.8, 932.8; buffer 28.6, 27.6, 30.4;
buffer_mismatch 314.6, 335.9, 328.7; model 245.0, 254.2, 237.8; loop 846.0, 666.0, 838.3; pin
172.5, 178.1, 199.1; preset 20.4, 19.2, 18.5; pump 1.5, 1.1, 1.8 (tt, ss, ff); logic 158.5 and
flow 294.2, 8845 s in all; the six faults, the unit tests and the set-up took the other 1379 s. Against the run of 0521807
below, the duty bench grew from 35 to 57 CPU-minutes: it now reads every seed in both end bands
for the tail rows (about a quarter of its simulated time) and its search runs read ring1 with
d2a checked. The clean-clone run of fee93d4, with the decoded band legs and other jobs running
beside it, took 171.6 CPU-minutes. Cutting the duty bench's end-band runs and the loop bench's
time is open work.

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
