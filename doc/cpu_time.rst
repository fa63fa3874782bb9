CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
c01c32e, with an empty HOME, on an 8-core machine with nothing else running. The whole run took
28.6 minutes of wall time and 116.2 CPU-minutes (user 115.7, system 0.5), under the 150
CPU-minutes that CI must stay under so that it also finishes on a 2-core machine. The run ended
in SIGNOFF OPEN, with only rows of the pending list failing, and every planted fault was caught.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
   * - vco
     - 44.8
     - 40.3
     - 48.0
     - 133.1
   * - duty
     - 884.2
     - 1292.5
     - 975.7
     - 3152.4
   * - buffer
     - 24.5
     - 22.5
     - 23.7
     - 70.7
   * - model
     - 173.7
     - 181.8
     - 170.5
     - 526.0
   * - loop
     - 689.4
     - 341.4
     - 627.3
     - 1658.1
   * - pin
     - 149.3
     - 151.1
     - 155.1
     - 455.5
   * - preset
     - 15.5
     - 15.7
     - 15.3
     - 46.5
   * - pump
     - 1.1
     - 0.8
     - 1.1
     - 3.0
   * - logic (no corners)
     - 120.8
     -
     -
     - 120.8
   * - fault average_from_drive (buffer)
     - 21.3
     - 22.7
     - 20.7
     - 64.7
   * - fault band2_switch_on_band1 (vco)
     - 41.6
     - 38.7
     - 43.6
     - 123.9
   * - fault integrating_capacitor_tenth (model)
     - 120.4
     - 128.0
     - 119.1
     - 367.5
   * - fault lock_sum_bound_three (logic)
     - 116.7
     -
     -
     - 116.7
   * - fault trim_table_reversed (logic)
     - 117.2
     -
     -
     - 117.2
   * - all benches
     -
     -
     -
     - 6956.1

The previous clean-clone run (commit 7073313) took 143.6 CPU-minutes, on a machine that also ran
a duty bench outside the sign-off. Two changes took time back. The loop bench runs only the band
that the controller's search picks on the corner's model lines, instead of every band at two
points, and at ss that band (band 7) settles the phase step sooner (341 s against 947 s). The
logic bench holds each parameter file's lock for 25 windows instead of 100, with the long hold
left to clean_lock, which pays for its new cases and for the new trim-table fault, a second run
of the whole logic bench. The duty bench, with one more run for each band that a seed's search
keeps (the slope count at the raised tap), stays the largest share. Its corrector settling runs
(4100 to 5400 s a corner) are left to `make duty-settled`.

The controller's flow bench and its layout fault were added after this run, so the table leaves
them out. One run of the flow bench at one thread took 254.6 CPU-s, and its run with the derate
left out of the SDC took 254.8 CPU-s (`signoff sim`, see Controller layout flow, sections Results
and CPU time).
