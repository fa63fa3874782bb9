Loop design from measured blocks
================================

The loop is designed from the blocks as the model bench measures them, not from the plan's
estimates. Every figure here is from the schematic, from the model bench of this tree run with
`signoff sim` at tt, ss and ff, unless a line names another run. The model bench runs each
block's own testbench on the sign-off netlist and fits the real-number model to it.

Oscillator
----------

Each band is a line through the pinned point of the V-I converter. The fitted lines at tt, over
the control window's ends and centre, are (run model-tt of the final tree):

.. list-table::
   :header-rows: 1

   * - Band
     - Gain (GHz/V)
     - V0 (V)
   * - 0
     - 11.4
     - 0.091
   * - 1
     - 15.6
     - 0.089
   * - 2
     - 20.7
     - 0.081
   * - 3
     - 23.7
     - 0.074
   * - 4
     - 29.5
     - 0.055
   * - 5
     - 31.2
     - 0.047
   * - 6
     - 33.3
     - 0.035
   * - 7
     - 34.4
     - 0.027

The band legs add 0.45, 1.10 and 2.70 times the base conductance, so band 7 carries 5.25 times
band 0's current, against 3 times in the plan, to reach the mismatch tails (see the note on the
band range against the mismatch tails). The controller's search puts 7 GHz in band 3 at tt, band
4 at ss and band 2 at ff. At the lock point the gain is 23.3, 23.7 and 25.8 GHz/V, so Kvco/N at
N = 28 is 0.83 to 0.92 GHz/V against the plan's 1.0 GHz/V. V0 lies at -0.02 to 0.10 V against
the plan's pin at 0.10 V. It falls from
band 0 to band 7 because the ring's frequency grows more slowly than its current at the top of
the range, so the upper lines are not exact scaled copies, and because the band steps of I_R2
follow a reference that is held nearly flat over temperature (see the note on the temperature
drift of V0).

The plan expected the ring to run at about 0.5 GHz at the pinned point. It does not: below the
knee of each line the ring stops, so the model's F_MIN fits to zero at every corner. Every band
runs inside the control window at every corner, which is what the search and the loop need. The
window is 0.25 V to VDD - 0.285 V, not the plan's 0.25 to 0.45 V at every supply: at 125 C the
pump's source at its top trim leaves saturation above VDD - 0.279 V with resistors 20% low (see
the note on the control window).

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
   * - band 7, vc = 0.38 V (fitted lines)
     - 0.80
     - 1.26
   * - band 0, vc = 0.25 V (vco bench)
     - 0.84
     - 1.20

The range rows hold with margin at every corner. The lowest band at the bottom of the window
runs at 1.54 to 2.18 GHz, the highest band at the top at 9.65 to 18.30 GHz, and adjacent bands
overlap by at least 39.6% of the wider band (vco bench, final tree).

Loop gain
---------

The pump and filter were scaled together for the jitter budget (R down, Icp, C1 and C2 up by two),
which keeps Icp R, the zero and the pole. The fitted values below are from the model bench of
this tree, with the pump trimmed at its output segments of 9 + code fins of 13 and its source
master held by the reference amplifier at 0.4825 VDD across a resistor of the filter's kind
(see the notes on the charge pump's current under mismatch and on the control window), runs
model-tt, model-ss and model-ff of the tree with the reworked pump (schematic).
Up and down differ by about 1% at vc = 0.35 V. The pump's wider slvt steering switches load the
PFD more than before, which shortens the fitted up reset pulse.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Icp, up and down (uA)
     - 64.4, 65.0
     - 50.2, 50.9
     - 85.2, 85.9
   * - R, C1, C2
     - 600 ohm, 200 pF, 6.60 pF
     - 720 ohm, 220 pF, 7.26 pF
     - 480 ohm, 180 pF, 5.94 pF
   * - Icp R (mV)
     - 38.8
     - 36.4
     - 41.0
   * - PFD reset pulse, up and down (ps)
     - 22, 50
     - 30, 73
     - 15, 35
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
divider, lowered to 0.565 VDD so that it stays inside the window at 0.665 V, and dV is 47.5,
46.6 and 48.8 mV at tt, ss and ff, so it follows VDD within 3%. The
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
     - 931 to 1002
     - 955 to 1023
     - 910 to 975
   * - closed-loop bandwidth over every band and N (MHz)
     - 8.51 to 9.23
     - 8.14 to 8.83
     - 9.01 to 9.66
   * - least phase margin (deg)
     - 65.0
     - 65.6
     - 62.7
   * - lock time from reset release, worst N (us)
     - 8.27
     - 8.27
     - 8.01

These are from the model bench of the tree with the reworked pump (runs model-tt, model-ss and
model-ff, model).
The plan's 8.5 MHz at typical now holds within 20% at every corner, and the measurement costs 836
reference cycles of lock time.

Loop gain across dies
---------------------

The plan gave the loop gain room from 0.62 to 1.46 times nominal before the bandwidth leaves
5 to 14 MHz, of which the oscillator's trimmed gain takes 0.90 to 1.11. It assumed that the pump
fits in the rest, but the pump's own current is not trimmed: the slope count runs with the pump
held. Measured under the specification's offsets the reworked pump's mean current spreads 0.846
to 1.119 times nominal at tt, 0.859 to 1.102 at ss and 0.834 to 1.132 at ff (pump bench under
mismatch, schematic; note on the charge pump's current under mismatch). A seed can also read a
trim code one step either side of its exact slope count, since each four-window sum reads the
real count rounded either way, and one step is 8 to 11% of current. The duty bench therefore
runs every served seed's pump with its own offsets at its lock vc and at each code that it can
read, and takes the model's loop with that Icp and the seed's Kvco.

.. list-table::
   :header-rows: 1

   * - Figure over 30 seeds at 4 and 7 GHz
     - tt
     - ss
     - ff
   * - closed-loop bandwidth, own pump, every readable code (MHz)
     - 7.20 to 9.97
     - 7.12 to 9.77
     - 7.70 to 10.49
   * - least phase margin (deg)
     - 64.6
     - 65.1
     - 61.5

These are from the duty bench of the tree with the reworked pump (runs duty-tt, duty-ss and
duty-ff, schematic with the model's loop). The least bandwidth comes from seeds that read a low
code, where the segments have the fewest units.

Settling after the phase step
-----------------------------

The type-II loop leaves a slow tail after the phase step, with a time constant of about
70 ns at tt and 120 ns at ss, set by the zero. The transistor loop run therefore starts from a
200 ps step and stops when the model, run from the same start, has settled: its phase error
drifts by at most 1 ps over a 20-cycle window, half of the lock row's 2 ps. The note on the CPU time of the closed-loop
run gives the trajectories behind this choice.
