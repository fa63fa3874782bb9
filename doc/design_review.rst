Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete
failing case against the requirements, and the plan was changed as shown. The last column names
the test or run that covers the finding in this tree. Where that test does not exist yet, the
entry says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - No.
     - Failing case
     - Cause
     - Severity
     - Fix
     - Test or run
   * - 1
     - tt, band 7 at vc = 0.30 V: crossover 9.6 MHz gives a closed-loop -3 dB point of
       15.9 MHz, above the 14 MHz limit, and a beta-multiplier pump current adds 34% hot.
     - The bandwidth was sized as the open-loop crossover, while the rows judge the closed-loop
       -3 dB point.
     - high
     - Closed-loop bandwidth budgeted at 8.5 MHz with the detector's half-period delay.
       Icp R = 36 mV (30 uA, 1.2 kohm, 100 pF, 3.3 pF), with Icp taken from VDD/4 across a
       resistor of the filter's kind.
     - Pump and filter are built to these values (chargepump, loopfilter). The bandwidth and
       phase-margin rows need the model bench, which is not built yet.
   * - 2
     - 30 mismatch seeds with one instance per starving device give a duty sigma of 2.4 to 5%
       and a worst seed outside 45 to 55%.
     - The starving devices and the vp/vn mirrors set the duty cycle, and the planned bench left
       the mirrors out.
     - high
     - Every starving device, every vp/vn mirror device and the first buffer inverter is built
       from at least nine repeated units.
     - Built into ring, viconv and clkbuf. The duty bench (bias, converter, ring and buffer at
       4 and 7 GHz over 30 seeds) is not built yet. A mismatch run of the buffer alone, outside
       the tree (tt, 7 GHz, 20 seeds, schematic), gave 47.6 to 53.6%.
   * - 3
     - ss, 7 GHz: 10 nV/rtHz at vc adds about 3 ps, taking the total to 4.1 to 4.2 ps against
       4.0 ps.
     - The jitter budget left out the V-I converter, whose noise reaches the ring with the full
       oscillator gain.
     - high
     - Converter budgeted at 5 nV/rtHz at vc, with its own jitter and power lines.
     - A .noise run of bias and converter at tt (schematic) gives 10.6 nV/rtHz white at vc,
       so the budget is missed by about a factor of two (see the note on V-I converter noise). The
       per-source jitter estimate needs the model bench, which is not built yet.
   * - 4
     - ss, 7 GHz: a transistor loop started one band step off frequency settled with no margin,
       and failed after fix 1.
     - The loop run started far from its lock voltage.
     - high
     - The loop bench starts at the lock vc found from the same corner's oscillator runs, with
       C1 preset too and the reference leading by 400 ps.
     - loop bench: prints init_freq_error_pct, phase_720ns_ps, phase_800ns_ps and cpu_s at
       every corner. The start error is -0.13 to -0.14% and the loop locks at tt, ss and ff.
   * - 5
     - ss: after a PRESET of two R C1, C1 reaches 0.288 V of 0.3325 V, so every band count is
       17% low.
     - PRESET was too short for the filter's time constant.
     - medium
     - PRESET lasts 256 cycles and the tie is held until CLOSE, through at most 400 ohm with
       under 0.1 uA leakage at 125 C.
     - The preset tie is built into chargepump (130 to 238 ohm, under 0.1 uA at 125 C, block
       bench outside CI). The sequencer and its logic bench are not built yet.
   * - 6
     - ff, N = 16: band search ends in band 0 on band 1's count and raises a false cal_fail.
     - A three-step binary search never counts band 0.
     - medium
     - A fourth count at the chosen band, with the range checks on that count only.
     - Logic bench, not built yet.
   * - 7
     - TRACK with the ring 1% low: windows count 63 or 64, lock stays set.
     - Loss of lock was judged per window.
     - medium to high
     - Free-running feedback counter, back-to-back windows, (count - 64) accumulated, lock_lost
       at a sum of two.
     - Logic bench, not built yet.
   * - 8
     - Ring stopped: SEARCH and TRACK wait for feedback edges that never come.
     - No time-out on a window.
     - medium
     - A window whose count has not moved 16 cycles after it closes reads zero. The
       feedback-domain flip-flops reset asynchronously.
     - Logic bench and Icarus reset test, not built yet.
   * - 9
     - Calibrate at -40 C and run at 125 C: V0 rises 30 to 46 mV and vc can leave the window
       at ff.
     - I_R2 grows with temperature while R1 does not.
     - medium
     - V0 drift from -40 to 125 C at a fixed band held under 25 mV.
     - vco bench prints V0 of every band at every corner. The model case that calibrates cold
       and runs hot is not built yet.
