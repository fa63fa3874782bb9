Loop design from measured blocks
================================

The loop is designed from the oscillator gain that the ring and V-I bench measures, not from the
plan's estimate. All figures here are from the schematic, from the vco and loop benches of the
sign-off run of this tree, unless a line says otherwise.

Oscillator
----------

Each band is a line through the pinned point of the V-I converter. The measured ends of the
lock window at tt are:

.. list-table::
   :header-rows: 1

   * - Band
     - f at vc = 0.25 V (GHz)
     - f at vc = 0.45 V (GHz)
     - V0 (V)
   * - 0
     - 2.51
     - 5.70
     - 0.092
   * - 1
     - 3.11
     - 6.98
     - 0.089
   * - 2
     - 3.71
     - 8.16
     - 0.083
   * - 3
     - 4.28
     - 9.23
     - 0.077
   * - 4
     - 4.85
     - 10.21
     - 0.069
   * - 5
     - 5.38
     - 11.08
     - 0.061
   * - 6
     - 5.90
     - 11.86
     - 0.052
   * - 7
     - 6.40
     - 12.53
     - 0.041

7 GHz locks in band 3 at vc = 0.358 V at tt. There the gain is 24.7 GHz/V, so Kvco/N at N = 28
is 0.88 GHz/V against the plan's 1.0 GHz/V, and V0 is 0.077 V against the plan's pin at 0.10 V.
V0 falls from band 0 to band 7 by 51 mV at tt because the ring's frequency grows more slowly
than its current at the top of the range, so the upper lines are no longer exact scaled copies.

Corner factors
--------------

The plan assumed that the slow corner runs at 0.72 and the fast corner at 1.4 times typical at a
fixed vc. Measured, the factors are milder, because a starved ring's frequency follows its
current and the current is set by R1 and the bias rather than by the devices.

.. list-table::
   :header-rows: 1

   * - Point
     - ss / tt
     - ff / tt
   * - band 3, vc = 0.45 V
     - 0.84
     - 1.23
   * - band 7, vc = 0.45 V
     - 0.76
     - 1.29
   * - band 0, vc = 0.25 V
     - 0.83
     - 1.20

The range rows therefore hold with margin at every corner: the lowest band at the bottom of the
window is 2.08 to 3.03 GHz, the highest band at the top is 9.51 to 16.14 GHz, and adjacent bands
overlap by at least 65% of the wider band.

Loop gain
---------

The pump delivers Icp R = 36.3 mV at tt, 34.9 mV at ss and 38.3 mV at ff (pump testbench, run
outside the tree). With Kvco/N = 0.88 GHz/V the open-loop crossover is Icp R Kvco/N / 2 pi =
5.1 MHz at tt, below the plan's 5.7 MHz, and the closed-loop -3 dB point is about 1.5 times
that, 7.6 MHz, inside the 5 to 14 MHz rows. These two loop figures are hand estimates from the
measured block figures. The bandwidth and phase-margin rows are judged by the model bench, which
is not built yet.
