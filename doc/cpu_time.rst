CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
9279189, with an empty HOME, on an 8-core machine. The whole run took 27.1 minutes of wall time and
121.5 CPU-minutes (user 121.1, system 0.4), against the 150 CPU-minutes that CI must stay under so
that it also finishes on a 2-core machine. The run ended in SIGNOFF OPEN, with only rows of the
pending list failing.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
   * - vco
     - 80.9
     - 80.6
     - 82.0
     - 243.5
   * - duty
     - 256.0
     - 356.2
     - 331.1
     - 943.3
   * - model
     - 249.0
     - 265.3
     - 248.7
     - 763.0
   * - loop
     - 1154.6
     - 1242.0
     - 906.7
     - 3303.3
   * - pin
     - 308.7
     - 316.1
     - 298.5
     - 923.3
   * - preset
     - 11.7
     - 11.7
     - 11.8
     - 35.2
   * - logic (no corners)
     - 127.1
     -
     -
     - 127.1
   * - fault band2_switch_on_band1 (vco)
     - 76.1
     - 76.3
     - 84.0
     - 236.4
   * - fault integrating_capacitor_tenth (model)
     - 182.1
     - 193.2
     - 187.0
     - 562.3
   * - fault lock_sum_bound_three (logic)
     - 128.2
     -
     -
     - 128.2
   * - all benches
     -
     -
     -
     - 7265.6

The loop bench is the largest share. Its run length follows the model's settling, so it is
longest at ss, where the loop settles slowest. The planted model fault runs faster than the clean
model bench, because the cold starts end early and the noise budget is not run once the loop has
lost its margin. The remaining 28.5 CPU-minutes of headroom must cover the controller's flow bench
and its layout fault, which are not built yet.
