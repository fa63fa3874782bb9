CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
cf1d3c0, with an empty HOME, on an 8-core machine. The whole run took 43.3 minutes of wall time
and 181.9 CPU-minutes (user 180.4, system 1.5), over the 150 CPU-minutes that CI must stay under
so that it also finishes on a 2-core machine. The run ended in SIGNOFF OPEN, with only rows of
the pending list failing, and every planted fault, the layout fault included, was caught. During
its first five minutes one run of the flow bench outside the sign-off shared the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
     - Total (s)
     - Run of c01c32e, tt, ss, ff (s)
   * - vco
     - 54.4
     - 48.1
     - 56.3
     - 158.8
     - 44.8, 40.3, 48.0
   * - duty
     - 1158.7
     - 1671.3
     - 1264.6
     - 4094.6
     - 884.2, 1292.5, 975.7
   * - buffer
     - 32.3
     - 30.7
     - 29.6
     - 92.6
     - 24.5, 22.5, 23.7
   * - buffer_mismatch
     - 292.9
     - 311.6
     - 327.5
     - 932.0
     - not built
   * - model
     - 232.1
     - 241.3
     - 223.0
     - 696.4
     - 173.7, 181.8, 170.5
   * - loop
     - 981.8
     - 451.6
     - 881.8
     - 2315.2
     - 689.4, 341.4, 627.3
   * - pin
     - 230.7
     - 246.2
     - 250.2
     - 727.1
     - 149.3, 151.1, 155.1
   * - preset
     - 18.7
     - 20.7
     - 17.6
     - 57.0
     - 15.5, 15.7, 15.3
   * - pump
     - 1.1
     - 0.9
     - 1.1
     - 3.1
     - 1.1, 0.8, 1.1
   * - logic (no corners)
     - 147.2
     - 
     - 
     - 147.2
     - 120.8
   * - flow (no corners)
     - 307.8
     - 
     - 
     - 307.8
     - not built
   * - fault average_from_drive (buffer)
     - 23.3
     - 23.8
     - 26.8
     - 73.9
     - 21.3, 22.7, 20.7
   * - fault band2_switch_on_band1 (vco)
     - 52.4
     - 41.1
     - 75.5
     - 169.0
     - 41.6, 38.7, 43.6
   * - fault integrating_capacitor_tenth (model)
     - 145.9
     - 180.3
     - 158.9
     - 485.1
     - 120.4, 128.0, 119.1
   * - fault lock_sum_bound_three (logic)
     - 157.5
     - 
     - 
     - 157.5
     - 116.7
   * - fault trim_table_reversed (logic)
     - 157.3
     - 
     - 
     - 157.3
     - 117.2
   * - fault flow_derate_left_out (flow)
     - 306.3
     - 
     - 
     - 306.3
     - not built
   * - all benches
     -
     -
     -
     - 10880.9
     - 6956.1

The buffer bench under mismatch (932 s), the flow bench (308 s) and its layout fault (306 s) are
new, 25.8 CPU-minutes in all. The rest grew as well: every bench that ran in both took 20 to 55%
more CPU time than in the run of c01c32e (116.2 CPU-minutes), although no circuit and no run
length of those benches changed. A bench run alone on this machine took less (the buffer bench
23.3 s at tt, the duty bench 1063 s at tt with three corners running side by side), so the
growth comes from eight simulators sharing the machine's cores and memory, and the old benches
alone would have come to about 156 CPU-minutes here. The limit is missed either way, so the
sign-off must take CPU time back before the next landing. The largest shares are the duty bench
(68 CPU-minutes), the loop bench (39) and the buffer bench under mismatch (16).
