CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
4256636, with an empty HOME, on an 8-core machine that ran nothing else. The whole run took 29.9
minutes of wall time and 131.7 CPU-minutes (user 130.4, system 1.3), under the 150 CPU-minutes
that CI must stay under so that it also finishes on a 2-core machine. The run ended in SIGNOFF
OPEN, with only rows of the pending list failing, and all six planted faults, the layout fault
included, were caught. A second clean-clone run on 7dc4055, which changed only how the duty
bench reads its operating-point guesses when a table is missing, took 129.2 CPU-minutes (user
128.0, system 1.3) and 28.8 minutes of wall time. It ended in SIGNOFF OPEN and printed the same
rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
     - Run of cf1d3c0, tt, ss, ff (s)
   * - vco
     - 50.1
     - 48.2
     - 57.2
     - 155.5
     - 54.4, 48.1, 56.3
   * - duty
     - 516.4
     - 1049.1
     - 632.2
     - 2197.7
     - 1158.7, 1671.3, 1264.6
   * - buffer
     - 26.1
     - 23.9
     - 26.2
     - 76.2
     - 32.3, 30.7, 29.6
   * - buffer_mismatch
     - 254.3
     - 271.3
     - 298.1
     - 823.7
     - 292.9, 311.6, 327.5
   * - model
     - 188.0
     - 205.4
     - 189.2
     - 582.6
     - 232.1, 241.3, 223.0
   * - loop
     - 800.1
     - 390.5
     - 735.6
     - 1926.2
     - 981.8, 451.6, 881.8
   * - pin
     - 170.1
     - 177.0
     - 178.9
     - 526.0
     - 230.7, 246.2, 250.2
   * - preset
     - 17.7
     - 19.0
     - 18.6
     - 55.3
     - 18.7, 20.7, 17.6
   * - pump
     - 1.3
     - 0.9
     - 1.2
     - 3.4
     - 1.1, 0.9, 1.1
   * - logic (no corners)
     - 148.4
     - 
     - 
     - 148.4
     - 147.2
   * - flow (no corners)
     - 275.0
     - 
     - 
     - 275.0
     - 307.8
   * - fault average_from_drive (buffer)
     - 23.0
     - 23.4
     - 21.0
     - 67.4
     - 23.3, 23.8, 26.8
   * - fault band2_switch_on_band1 (vco)
     - 42.8
     - 41.8
     - 48.0
     - 132.6
     - 52.4, 41.1, 75.5
   * - fault integrating_capacitor_tenth (model)
     - 136.2
     - 139.8
     - 129.3
     - 405.3
     - 145.9, 180.3, 158.9
   * - fault lock_sum_bound_three (logic)
     - 124.2
     - 
     - 
     - 124.2
     - 157.5
   * - fault trim_table_reversed (logic)
     - 123.9
     - 
     - 
     - 123.9
     - 157.3
   * - fault flow_derate_left_out (flow)
     - 257.2
     - 
     - 
     - 257.2
     - 306.3
   * - all benches
     -
     -
     -
     - 7880.6
     - 10880.9

The duty bench came down from 68 to 37 CPU-minutes. Outside its settled runs, clkbuf now runs in
it with each unit group as one device at the mean of its units' offsets, as on the buffer bench
under mismatch, and each point's operating point starts from the nominal circuit's in the same
band (see the note on the CPU time of the duty bench). The other benches are unchanged. They took
up to 28% less than in the run of cf1d3c0, which shared the machine with a run of the flow
bench outside the sign-off for its first five minutes. The same bench run alone or beside
seven others on this machine differed by about 19% (the buffer bench, 26.7 against 31.8 s), so
the figures carry a spread of that size from the machine's load. The largest shares are now the
duty bench (37 CPU-minutes), the loop bench (32) and the buffer bench under mismatch (14).
