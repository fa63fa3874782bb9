CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
7073313, with an empty HOME, on an 8-core machine that ran one duty bench outside the sign-off
(`make duty-settled` at ff) during the first ten minutes. The whole run took 29.5 minutes of wall
time and 143.6 CPU-minutes (user 143.0, system 0.6), under the 150 CPU-minutes that CI must stay
under so that it also finishes on a 2-core machine. The run ended in SIGNOFF OPEN, with only rows
of the pending list failing, and every planted fault was caught.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
   * - vco
     - 53.8
     - 55.3
     - 57.0
     - 166.1
   * - duty
     - 949.3
     - 1386.4
     - 1070.6
     - 3406.3
   * - buffer
     - 33.9
     - 26.3
     - 25.5
     - 85.7
   * - model
     - 222.5
     - 235.8
     - 223.1
     - 681.4
   * - loop
     - 942.3
     - 946.9
     - 873.6
     - 2762.8
   * - pin
     - 166.7
     - 164.9
     - 190.7
     - 522.3
   * - preset
     - 16.2
     - 18.2
     - 17.0
     - 51.4
   * - pump
     - 1.7
     - 1.0
     - 1.5
     - 4.2
   * - logic (no corners)
     - 156.3
     -
     -
     - 156.3
   * - fault average_from_drive (buffer)
     - 22.3
     - 22.0
     - 23.7
     - 68.0
   * - fault band2_switch_on_band1 (vco)
     - 46.8
     - 40.5
     - 51.7
     - 139.0
   * - fault integrating_capacitor_tenth (model)
     - 131.7
     - 139.9
     - 125.9
     - 397.5
   * - fault lock_sum_bound_three (logic)
     - 153.5
     -
     -
     - 153.5
   * - all benches
     -
     -
     -
     - 8594.5

The previous clean-clone run (commit 541c96c) took 213.8 CPU-minutes. Three changes took the
time back without a change to any circuit (see the note on the sign-off's CPU time): benches
without offsets run the netlist with each set of parallel units merged into one device of their
summed fins, the oscillator points run at a 1.5 ps step, and the loop run starts from a 200 ps
phase step and stops when the model drifts by at most 1 ps. The loop, model, pin and vco benches
fell to about half of their earlier time. The duty bench keeps every unit, since each carries its
own offset, and is now the largest share: the unit converter and bias and its short runs of 2.4
periods in place of 1.7 raised it to 949 to 1386 s a corner. Its corrector settling runs (4100 to
5400 s a corner) are left to `make duty-settled`.

Under the full load of this run every bench took 15 to 30% more CPU time than the same bench run
alone (loop at tt 942 s against 798 s, duty at tt 949 s against 727 s), so the margin to 150
CPU-minutes is about 4% here. The controller's flow bench and its layout fault, which are not
built, will add to it.
