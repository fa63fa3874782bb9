CPU time of the sign-off
========================

Each bench prints its own CPU time (cpu_s, user and system time of the bench and of every
simulator that it runs). The table gives the figures of a clean-clone run of `.ci/run` on commit
541c96c, with an empty HOME, on an 8-core machine that was running two duty benches and a plot
outside the sign-off at the same time. The whole run took 44.0 minutes of wall time and 213.8
CPU-minutes (user 213.2, system 0.7). That is over the 150 CPU-minutes that CI must stay under so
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
     - 192.8
     - 187.8
     - 192.7
     - 573.3
   * - duty
     - 469.7
     - 857.5
     - 575.0
     - 1902.2
   * - buffer
     - 117.5
     - 102.7
     - 113.8
     - 334.0
   * - model
     - 447.7
     - 460.8
     - 460.1
     - 1368.6
   * - loop
     - 1753.8
     - 1920.9
     - 1406.6
     - 5081.3
   * - pin
     - 470.0
     - 476.6
     - 469.1
     - 1415.7
   * - preset
     - 12.2
     - 12.6
     - 13.1
     - 37.9
   * - pump
     - 0.7
     - 0.7
     - 0.8
     - 2.2
   * - logic (no corners)
     - 156.4
     -
     -
     - 156.4
   * - fault average_from_drive (buffer)
     - 114.2
     - 108.0
     - 99.9
     - 322.1
   * - fault band2_switch_on_band1 (vco)
     - 164.3
     - 146.8
     - 176.8
     - 487.9
   * - fault integrating_capacitor_tenth (model)
     - 309.6
     - 329.2
     - 304.6
     - 943.4
   * - fault lock_sum_bound_three (logic)
     - 177.5
     -
     -
     - 177.5
   * - all benches
     -
     -
     -
     - 12802.5

The previous sign-off run took 121.5 CPU-minutes. The duty-cycle corrector in clkbuf adds 100
unit devices to every oscillator deck, which lengthened the vco, model, loop and pin benches by
40 to 60% on this loaded machine, and the buffer bench and its fault add about 11 CPU-minutes.
The duty bench replays the sequencer's search for each seed, which costs 470 to 860 s a corner,
and its corrector settling runs (about 2300 s a corner) are left to `make duty-settled`. The loop
bench is still the largest share. No part of the overrun has been taken back yet, and the
controller's flow bench and its layout fault, which are not built, will add to it.
