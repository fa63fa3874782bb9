Loop design from measured blocks
================================

The loop is designed from the blocks as the model bench measures them, not from the plan's
estimates. Every figure here is from the schematic, from the model bench of this tree run with
`signoff sim` at tt, ss and ff, unless a line names another run. The model bench runs each
block's own testbench on the sign-off netlist and fits the real-number model to it.

Oscillator
----------

Each band is a line through the pinned point of the V-I converter. The fitted lines at tt are:

.. list-table::
   :header-rows: 1

   * - Band
     - Gain (GHz/V)
     - V0 (V)
   * - 0
     - 15.3
     - 0.092
   * - 1
     - 18.6
     - 0.087
   * - 2
     - 21.4
     - 0.080
   * - 3
     - 23.8
     - 0.073
   * - 4
     - 25.9
     - 0.064
   * - 5
     - 27.5
     - 0.055
   * - 6
     - 28.8
     - 0.045
   * - 7
     - 29.7
     - 0.033

The controller's search puts 7 GHz in band 3 at tt, band 7 at ss and band 1 at ff. At the lock
point the gain is 23.8, 21.6 and 22.7 GHz/V, so Kvco/N at N = 28 is 0.77 to 0.85 GHz/V against
the plan's 1.0 GHz/V. V0 lies at 0.005 to 0.12 V against the plan's pin at 0.10 V. It falls from
band 0 to band 7 because the ring's frequency grows more slowly than its current at the top of
the range, so the upper lines are not exact scaled copies, and because the band steps of I_R2
follow a reference that is held nearly flat over temperature (see the note on the temperature
drift of V0).

The plan expected the ring to run at about 0.5 GHz at the pinned point. It does not: below the
knee of each line the ring stops, so the model's F_MIN fits to zero at every corner. Every band
runs inside the control window (0.25 to 0.45 V) at every corner, which is what the search and
the loop need.

Corner factors
--------------

The plan assumed that the slow corner runs at 0.72 and the fast corner at 1.4 times typical at a
fixed vc. The vco bench gives milder factors, because a starved ring's frequency follows its
current, and the current is set by R1 and the bias rather than by the devices.

.. list-table::
   :header-rows: 1

   * - Point
     - ss / tt
     - ff / tt
   * - band 7, vc = 0.45 V
     - 0.77
     - 1.28
   * - band 0, vc = 0.25 V
     - 0.83
     - 1.22

The range rows hold with margin at every corner. The lowest band at the bottom of the window
runs at 2.0 to 3.0 GHz, the highest band at the top at 9.5 to 15.7 GHz, and adjacent bands
overlap by at least 65% of the wider band (vco bench).

Loop gain
---------

The pump and filter were scaled together for the jitter budget (R down, Icp, C1 and C2 up by two),
which keeps Icp R, the zero and the pole. The fitted values below are from the model bench of
this tree, with the pump trimmed at its output segments and its reference at 6.0 uA (see the
note on the charge pump reference current), runs model-tt, model-ss and model-ff (schematic).
Up and down differ by 1 to 2% at vc = 0.35 V. The pump's wider slvt steering switches load the
PFD more than before, which shortens the fitted up reset pulse. The oscillator lines and the
corner factors above are from the earlier runs, which the pump rework does not touch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Icp, up and down (uA)
     - 60.8, 61.6
     - 47.5, 48.4
     - 81.6, 82.4
   * - R, C1, C2
     - 600 ohm, 200 pF, 6.60 pF
     - 720 ohm, 220 pF, 7.26 pF
     - 480 ohm, 180 pF, 5.94 pF
   * - Icp R (mV)
     - 36.7
     - 34.5
     - 39.4
   * - PFD reset pulse, up and down (ps)
     - 32, 51
     - 44, 76
     - 22, 36
   * - closed-loop bandwidth at trim code 4 over every band and N (MHz)
     - 6.5 to 12.1
     - 5.8 to 11.6
     - 7.4 to 13.9
   * - least phase margin at trim code 4 (deg)
     - 64.1
     - 64.0
     - 61.2

The bandwidth is the closed-loop -3 dB point of the phase transfer with the PFD's half-period
delay, taken in every band at the lock vc of each N that the band serves inside the window.
At a fixed pump current it follows Kvco/N, which spreads by a factor of 1.9 over the bands and
ratios that the search can end in (the rows at trim code 4 are from the model bench runs of the
tree before the trim, commit 212452a). The upper end is set at ff by the low bands at N = 16.

Pump trim
---------

The controller measures Kvco/N before it closes the loop and trims the pump against it. With the
tie held, it sums four 64-cycle windows at the tap and four more at a tap raised by dV, and the
difference is the slope count 256 Kvco dV/(N fref). The raised tap is a third leg of the preset
divider, and dV is 62.5, 61.1 and 64.3 mV at tt, ss and ff, so it follows VDD within 3%. The
trim code is the slope count's place among seven steps (rtl/adaslope_tables.sv, generated with
its rules from the model's parameter files), set so that Icp Kvco/N lands near 0.95 GHz/V at
the reset current. The count itself would not serve, because it carries V0: a follower offset
moves the count with no change of gain (see the note on the pump trim under mismatch).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Kvco/N scaled by the trimmed pump current over every band and N (MHz/V)
     - 905 to 992
     - 926 to 1008
     - 883 to 960
   * - closed-loop bandwidth over every band and N (MHz)
     - 7.83 to 8.60
     - 7.50 to 8.26
     - 8.39 to 9.09
   * - least phase margin (deg)
     - 64.8
     - 65.8
     - 62.2
   * - lock time from reset release, worst N (us)
     - 7.62
     - 7.87
     - 8.13

These are from the model bench of this tree (runs model-tt, model-ss and model-ff, model). The
plan's 8.5 MHz at typical now holds within 8% at every corner, and the measurement costs 836
reference cycles of lock time.

Settling after the phase step
-----------------------------

The type-II loop leaves a slow tail after the phase step, with a time constant of about
70 ns at tt and 120 ns at ss, set by the zero. The transistor loop run therefore starts from a
200 ps step and stops when the model, run from the same start, has settled: its phase error
drifts by at most 1 ps over a 20-cycle window, half of the lock row's 2 ps. The note on the CPU time of the closed-loop
run gives the trajectories behind this choice.
