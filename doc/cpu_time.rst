CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on this
tree, with an empty HOME, on an 8-core machine. The whole run took 27.5 minutes of wall time and
92.5 CPU-minutes (user 92.2, system 0.3), against the 150 CPU-minutes that CI must stay under so
that it also finishes on a 2-core machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
   * - vco
     - 88.0
     - 87.9
     - 91.6
     - 267.5
   * - model
     - 276.9
     - 287.2
     - 264.5
     - 828.6
   * - loop
     - 1152.2
     - 1286.1
     - 928.6
     - 3366.9
   * - logic (no corners)
     - 142.7
     -
     -
     - 142.7
   * - fault band2_switch_on_band1 (vco)
     - 76.8
     - 75.0
     - 81.0
     - 232.8
   * - fault integrating_capacitor_tenth (model)
     - 180.5
     - 195.2
     - 179.5
     - 555.2
   * - fault lock_sum_bound_three (logic)
     - 135.8
     -
     -
     - 135.8
   * - all benches
     -
     -
     -
     - 5529.5

The loop bench at tt stays under its 20-minute budget with its block runs, model fit and model
run included. Its run length follows the model's settling, so it is longest at ss, where the
loop settles slowest. The planted model fault runs faster than the clean model bench, because
the cold starts end early and the noise budget is not run once the loop has lost its margin.
