Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first loop had locked.
Each finding below was worked as a concrete failing case against the requirements, and the plan
was changed as shown. The last column names the test or run that covers the finding in this
tree. Where that test does not exist yet, the entry says so. Figures are from the schematic,
from the block and model benches and the logic bench run at each corner with `signoff sim`.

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
     - Pump and filter are built to Icp R = 36 mV (60 uA, 600 ohm, 200 pF, 6.6 pF after the
       noise resize). The model bench prints bw_min_mhz, bw_max_mhz, pm_min_deg and the
       crossover in every band at the lock vc of each N, and measure/loopgain.py has the 2.06 wn
       test that a crossover fails. Met at tt, ss and ff (6.0 to 13.3 MHz, at least 60.9 deg).
   * - 2
     - 30 mismatch seeds with one instance per starving device give a duty sigma of 2.4 to 5%
       and a worst seed outside 45 to 55%.
     - The starving devices and the vp/vn mirrors set the duty cycle, and the planned bench left
       the mirrors out.
     - high
     - Every starving device, every vp/vn mirror device and the first buffer inverter is built
       from at least nine repeated units.
     - Built into ring, viconv and clkbuf, and kept through the noise resize (nine units with
       more fins). Not met. The duty bench (bias, converter, ring and buffer at 4 and 7 GHz,
       30 seeds of delvtrand at 20 mV on every device, each seed retuned inside the control
       window) gives 40.4 to 76.0% at tt, 41.5 to 58.2% at ss and 38.2 to 100% at ff, where
       a seed's ring stops. Both duty rows stand in the pending list with their figures (see
       the note on output duty under mismatch). Those figures are of the ring and buffer
       before the duty-cycle corrector of findings 17 and 18. The ring's starving units run in weak
       inversion, and the single-device mirrors of the converter and bias move the pinned
       point under the offsets. The bench's
       hand-set offset (+40 mV on one starving unit) moves the duty by the shift that a
       separate alter run gave, within 0.1%.
   * - 3
     - ss, 7 GHz: 10 nV/rtHz at vc adds about 3 ps, taking the total to 4.1 to 4.2 ps against
       4.0 ps.
     - The jitter budget left out the V-I converter, whose noise reaches the ring with the full
       oscillator gain.
     - high
     - Converter budgeted at 5 nV/rtHz at vc, with its own jitter and power lines.
     - The model bench prints rj_ps with a line for each source (ring, viconv, pump, filter) at
       every corner. After the resize the converter gives 4.5 nV/rtHz white at vc (tt) and
       rj_ps is 2.8 to 3.1 ps. measure/noise.py tests a lone resistor at vc against the
       hand-computed jitter.
   * - 4
     - ss, 7 GHz: a transistor loop started one band step off frequency settled with no margin,
       and failed after fix 1.
     - The loop run started far from its lock voltage.
     - high
     - The loop bench starts at the lock vc found from the same corner's oscillator runs, with
       C1 preset too and the reference leading by 400 ps.
     - loop bench: prints init_freq_error_pct, phase_window_ps, phase_stop_ps and cpu_s at
       every corner, and runs the model from the same start for step_error_pct.
   * - 5
     - ss: after a PRESET of two R C1, C1 reaches 0.288 V of 0.3325 V, so every band count is
       17% low.
     - PRESET was too short for the filter's time constant.
     - medium
     - PRESET lasts 256 cycles and the tie is held until CLOSE, through at most 400 ohm with
       under 0.1 uA leakage at 125 C.
     - The preset tie is built into chargepump (175 ohm at tt from the model bench's pump
       run). The sequencer holds PRESET for 256 cycles and the tie until CLOSE. The model
       bench's cold start from vc = 0 picks the same band at N = 28 as a start precharged to
       the preset voltage, at every corner. The preset bench runs the PFD, pump and filter
       from vc = 0 through PRESET and the four search windows. It showed that the pump kept
       steering 60 uA through the closed tie (0.56% window error at ss), so the pump now holds
       its mirrors off while preset is asserted (see the note on the charge pump hold during
       preset). Window error 0.02, 0.15 and 0.001%, tie 175, 239 and 130 ohm, open-tie leakage
       at 125 C 0.054, 0.045 and 0.064 uA at tt, ss and ff, all rows met.
   * - 6
     - ff, N = 16: band search ends in band 0 on band 1's count and raises a false cal_fail.
     - A three-step binary search never counts band 0.
     - medium
     - A fourth count at the chosen band, with the range checks on that count only.
     - Logic bench: lock_4ghz_ff locks in band 0 with cal_fail clear, above_top and
       below_bottom end in cal_fail on the tt, ss and ff parameter files.
   * - 7
     - TRACK with the ring 1% low: windows count 63 or 64, lock stays set.
     - Loss of lock was judged per window.
     - medium to high
     - Free-running feedback counter, back-to-back windows, (count - 64) accumulated, lock_lost
       at a sum of two.
     - Logic bench: drift (reference 1% off in TRACK) sets lock_lost and restarts at PRESET with
       auto_recal, and clean_lock holds lock over 1000 windows.
   * - 8
     - Ring stopped: SEARCH and TRACK wait for feedback edges that never come.
     - No time-out on a window.
     - medium
     - A window whose count has not moved 16 cycles after it closes reads zero. The
       feedback-domain flip-flops reset asynchronously.
     - Logic bench: ring_off (fb forced low from reset) ends in cal_fail at 779 cycles against
       the 782 that the constants give, and fb_stop sets lock_lost in TRACK. The Icarus reset
       test prints unknown_outputs = 0.
   * - 9
     - Calibrate at -40 C and run at 125 C: V0 rises 30 to 46 mV and vc can leave the window
       at ff.
     - I_R2 grows with temperature while R1 does not.
     - medium
     - V0 drift from -40 to 125 C at a fixed band held under 25 mV.
     - The pin bench runs the oscillator at -40 and 125 C at every corner and prints the move
       of vc that holds each band's frequency of vc = 0.35 V. The band steps of I_R2 now come
       from a reference that rises far less with temperature than the bias current (see the
       note on the temperature drift of V0), and the worst band moves 9.84 mV at tt, 5.62 mV at
       ss and 13.68 mV at ff, against 29.09, 24.96 and 32.96 mV before. The same bench locks
       the model with the -40 C oscillator fit at every N, steps it to the 125 C fit with no
       new calibration, and keeps lock at every corner. measure/drift.py tests the drift
       against two straight lines.
   * - 10
     - ss, 7 GHz: the filter resistor (1.44 kohm at 125 C) adds about 2 ps, so a ring at ten
       times its power and a converter at a third of its noise still give about 4.0 ps. At ff,
       N = 16 locks low in the window with up to 1.8 times the loop gain of the 7 GHz point.
     - The jitter budget could close at tt but not at ss, and more bandwidth is no free lever.
     - high
     - Every source budgeted at ss first. Ring at ten times its fins and current, converter and
       bias at eight and four times their current, filter impedance halved (600 ohm, 200 pF,
       6.6 pF with Icp at 60 uA), which keeps Icp R, the zero and the pole.
     - Model bench: rj_ps with a line for each source at every corner, and bw_max_mhz in every
       band at each N that it serves. Four resize attempts are recorded in the note on the
       jitter budget.
   * - 11
     - ff, N = 16: band 0 at vc = VDD/2 gives a fourth count of about 84 against a fixed 83.2,
       so 4 GHz gets cal_fail although band 0 reaches it at 0.30 V.
     - A fixed +-30% range check is tighter than the control window.
     - high
     - cal_fail when the final count is above 64 (Vcal - V0)/(0.25 - V0) or below
       64 (Vcal - V0)/(0.45 - V0), with V0 and Vcal of each band at its worst corner and
       crossing, and one more count in the neighbouring band when the count fails toward it.
     - Built. rtl/adaslope_tables.sv holds the bounds of each band (55 to 93 in band 0, 57 to 79
       in band 7), generated from the parameter files of the three corners and four crossings,
       each with the control window at its own supply.
       Logic bench: the search cases on the tt, ss and ff parameter files, lock_4ghz_ff on ff and
       on the passives-high crossing (band 0 at ff, band 2 after the neighbour step with passives
       high, as the bench's own replay of the search expects), offset_n16 (ff with every line
       45 mV lower) and period_n28 (a target in the gap that band 3 cut 20% short leaves, which
       takes the neighbour step), each replayed against the tables by the bench. The model bench
       prints both count margins at each N.
   * - 12
     - The loop bench had to fall from 1728 s to 1200 s with block runs, fit and model added,
       while device evaluation is over 90% of its time.
     - The CPU budgets could not close as written.
     - high
     - Matching units stay nine instances with more fins, divm falls from 78 to 67 devices, the
       oscillator runs of the band choice are 2 ns long, and the transistor run ends when the
       model's phase error has settled. The 2.8 ps step was checked once at 1.4 ps.
     - loop bench prints cpu_s. The CPU table of the sign-off run is in the CPU time document,
       and the step check in the note on the maximum time step.
   * - 13
     - A wrong C1 would leave the bandwidth and margin rows unchanged, because the model bench
       did not measure the filter.
     - A loop-filter slip would not move a model row.
     - high
     - R, C1 and C2 are fitted from an AC run of the loop filter on the sign-off netlist.
     - The planted fault with C1 at a tenth of its value, caught by the phase_margin row at every
       corner.
   * - 14
     - BIAS and PRESET take 384 cycles and four counts with their time-outs take 384 more, so a
       correct controller reaches cal_fail near 768 cycles, not 400.
     - The ring-off bound of finding 8 could not be met.
     - medium
     - The bound follows from the sequencer's constants plus the synchroniser's latency (782
       cycles in this controller).
     - Logic bench: ring_off at 779 cycles on the tt, ss and ff parameter files.

Second review of the plan
-------------------------

A second reading of the plan and the specification found four more cases. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 22 22

   * - No.
     - Failing case
     - Cause
     - Fix
     - Test or run
   * - 1
     - nsel0 and nsel1 swapped inside divm: code 3 is unchanged, so every loop row passes, while
       a product strapped to N = 20 locks at 6 GHz.
     - The transistor loop runs only at N = 28, and no bench counted the divider at its other
       codes.
     - The transistor divider chain (both div2 and divm) is run at all four codes at the
       corner's highest ring frequency, and the model bench fails unless each count is
       4 (4 + nsel).
     - Model bench: counts 16, 20, 24 and 28 at 12.2 GHz (tt), 9.2 GHz (ss) and 15.8 GHz (ff).
   * - 2
     - Locked with auto_recal clear, a two-cycle slip sets lock_lost. The loop relocks, but the
       sum stays at -2, so lock is never flagged again.
     - The plan never said when the lock sum is cleared.
     - At a sum of two, lock is cleared, lock_lost is set once, and the sum and the good-window
       count restart.
     - Logic bench: slip sets lock_lost and flags lock again about 250 cycles later.
   * - 3
     - Calibrate at -40 C and 0.735 V, then warm to 125 C in lock: V0 rises by about 44 mV and
       vc leaves the 0.45 V window.
     - I_R2 grows about in proportion to absolute temperature while R1 does not.
     - The band steps of I_R2 mirror a reference that rises about 20% from -40 to 125 C
       against about 70% for the bias current, so the pin's rise falls with the band as the
       ring's own drift does.
     - Pin bench: vc at a fixed band and frequency moves at most 13.68 mV (ff), and the model
       case that calibrates cold and runs hot keeps lock at every corner.
   * - 4
     - Locked at 4 GHz, a write of DIV for 7 GHz keeps the 4 GHz band, so vc would need about
       0.55 V. A write during SEARCH mixes counts from two ratios.
     - The sequencer had no transition for a DIV write.
     - A write that changes nsel, in any state, restarts the sequencer at PRESET with the new
       ratio.
     - Logic bench: div_change relocks at 7 GHz after the write, and div_search lands in the
       band that a clean search finds.

Review of the matching and duty rules
-------------------------------------

The plan's rules for matching and duty were read against the landed design by hand calculation,
with no circuit simulated, after the duty bench had shown seeds that tune at up to 270 GHz/V and
rings that stop. The status column gives what this tree has built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - No.
     - Failing case
     - Cause
     - Severity
     - Fix
     - Test or run
   * - 15
     - ff, N = 16 locks in band 0 near 0.30 to 0.32 V. A follower offset of +45 mV (1.3 sigma of
       the single-device pair and load) pushes the final count past band 0's bound with no lower
       band to step to, and a pump trim of 64/count reads the offset as a change of gain.
     - The follower's offset shifts every band line and is absorbed nowhere at the ends of the
       band range.
     - high
     - The follower's input pair and load under the unit rule, coverage that keeps band 0's lock
       at ff and band 7's at ss three sigma inside the window, and a trim from a measured slope.
     - Partly built. The follower's pair and load are four units a device, with the R1 source
       and copy, the bias core, the I_R2 base mirror and the vn and vp diodes also in units. The
       range checks depend on the band and take the neighbour step (finding 11). The trim comes
       from a slope count between the preset tap and a tap raised by about 62 mV, so it does not
       see V0. Over the duty bench's 30 seeds Icp Kvco/N at lock lies within 0.917 to 1.064 at tt, 0.844 to 1.227 at ss and 0.885 to 1.212 at ff of the
       nominal circuit's (a trim from the count gave 0.82 to 2.37, see the note on the pump trim
       under mismatch). Every seed is served at tt, two are not at ss (band 7 too slow for 7 GHz) and three are not at ff (band 0 too fast for 4 GHz). Band 0's coverage at ff and band 7's at ss are not changed.
   * - 16
     - Slow and cold, top band, 7 GHz: vn = Vth + Vov leaves the converter's copy devices 0.105
       to 0.135 V, and the pump's up source at a 124% trim has 0.215 V for two devices at
       vc = 0.45 V.
     - The 0.1 V overdrive rule leaves no headroom in the copy stacks at 0.665 V.
     - high
     - Low-threshold devices on the diode side, the same type on both sides of each mirror.
     - The pump's copied devices are slvt or long and run at 0.101 to 0.111 V of overdrive
       (pump bench, pump_overdrive row, met at tt, ss and ff), with the trim at the output
       segments so that the overdrive does not move with the code. The vco bench prints the least
       Vds - Vdsat of the bias, converter and pump devices at vc = 0.45 V (every pump segment at
       the top trim): 27.6, -50.5 and 56.3 mV at tt, ss and ff. The row is missed at ss on the
       pump's source segments (-50.5 mV) and the converter's vc/R1 source (-46.5 mV in band 7),
       and stands in the pending list. The converter's overdrive rework was run and not kept (see
       the note on output duty under mismatch). Slow and cold, the row gives 32.0 mV on the
       converter's source in band 7 (the vco run of `make crossings`).
   * - 17
     - 30 seeds, two frequencies and three corners of 20 ns corrector runs from reset take about
       3.5 to 4.5 CPU-hours against 150 CPU-minutes for all of CI.
     - Settling every seed's corrector from reset does not fit CI.
     - high
     - Each seed's integrator starts near its settled state, found from short runs at two trims,
       and runs until it holds within 0.1% of duty. One full run from reset a corner for the
       nominal circuit and the worst seed.
     - Built, and too slow for CI. The duty bench starts each point's integrator at the trim
       that two short runs put at 50% and runs 3, 6, 12 and 24 ns until the duty holds within
       0.1%, failing a point that still drifts, and runs the nominal circuit and the worst seed
       from reset. With the corrector settled (`make duty-settled`, 4115, 4416 and 5368 CPU-s)
       the duty lies within 47.91 to 52.82% at tt, 47.62 to 52.93% at ss and 48.13 to 52.62%
       at ff, every served point held within 0.1%, and the worst seed settled within 1% in
       6.87, 13.08 and 5.94 ns from reset. At ff four points ran at a 1 ps step after a time
       step too small at 2 ps from every ring start. A second run on the tree with the buffer
       bench under mismatch gave the same least and greatest duty at each corner. These runs
       stay outside CI as a cross-check
       of the buffer bench under mismatch, which judges the duty rows (findings 20 and 26), and
       the duty bench of the sign-off settles no corrector.
   * - 18
     - 16 units a side give about 8.7 mV of offset with the load, 1.3% of duty at 0.665 V before
       any stage outside the loop.
     - The corrector's own offset fills the duty budget.
     - high
     - At least 25 units a device in the corrector's pair and load, sensing out itself.
     - Built: 25 single-fin units in each of the four pair and load devices, the average taken
       from out. The buffer bench corrects inputs of 40% and 60% at 4 and 7 GHz to within
       0.40, 0.74 and 0.27% of 50% at tt, ss and ff, and settles from reset in 8.7, 15.3 and
       7.3 ns. The planted fault that takes the average from the inverted node fails the duty
       row at every corner.
   * - 19
     - A seed whose lines moved needs vc outside the window in the nominal band and reads as
       stopped or off target, while the search would pick a neighbour.
     - The duty bench judged each seed in the nominal band.
     - medium
     - Each seed's band by the controller's search rule at Vcal, then vc tuned inside the window.
     - Built. The duty bench replays the sequencer's search at the preset tap with the bounds and
       the neighbour step read from the controller's tables, takes each seed's slope count at the
       raised tap, then tunes vc inside the window. 0, 2 and 3 of 30 seeds are unserved at tt, ss
       and ff, and Kvco/N at lock spreads 0.82 to 2.07 times nominal (0.84 to 1.23 with the
       trimmed pump, finding 15). These rows stand in the pending list at ss and ff.
   * - 20
     - Settling every seed's corrector inside the whole oscillator costs 4115 to 5368 CPU-s a
       corner, so the sign-off's duty bench stopped at the open duty and printed no duty row.
     - The duty rows were not judged in CI.
     - high
     - Judge the duty rows on the buffer bench, as the specification names them: clkbuf alone
       under 30 seeds of its own offsets, inputs at the stated ends of the ring's open-duty
       spread, with the ring's spread held inside them as a row of the duty bench.
     - Built. buffer_mismatch drives clkbuf at 34% and 62% input duty (the ring's open duty
       spans 41.12 to 57.32%, 44.08 to 56.14% and 37.80 to 58.84% at tt, ss and ff, each end
       widened by at least 3 points) at 4 and 7 GHz and prints 47.88 to 53.17%, 47.32 to 53.66%
       and 47.97 to 52.87% (duty_low and duty_high, met). The duty bench prints the ring's
       output duty of every seed and target, held inside 34 to 62% by the rows ring_duty_low and
       ring_duty_high, met at every corner.
   * - 26
     - The buffer bench takes about 1.05 CPU-s a simulated ns with clkbuf's 146 instances, so 30
       seeds, two frequencies and two input ends from reset cost about 3150 CPU-s a corner, and
       the corrector's fault reruns the whole bench.
     - CI cannot carry 30 clkbuf seeds from reset.
     - high
     - A bench of its own, so that the fault reruns only the nominal buffer bench. Cases per
       seed by arithmetic, near-settled starts that prove their hold, and unit groups lumped only
       with a recorded check against the unit netlist.
     - Built. The arithmetic in the configuration's comment on buffer_mismatch keeps both input
       ends and both frequencies for every seed. Each point starts at the hold point of its
       short runs and its sense path's DC transfer, with the signal path at the phase where the
       nominal's run from reset ends, and passes only when its duty moves by at most 0.1% over
       its last nanosecond. Each unit group runs as one device at the mean of its units' offsets
       (34 devices in place of 146, 0.26 against 0.93 CPU-s a simulated ns), and `make
       buffer-units` compares the two netlists at tt (see the note on the buffer bench under
       mismatch). The bench takes 254, 271 and 298 CPU-s at tt, ss and ff in the clean-clone CI
       run of 4256636. The duty bench runs clkbuf the same way outside its settled runs, and
       that CI run took 131.7 CPU-minutes in all (CPU time of the sign-off).

Review of the band ends and the window
--------------------------------------

A check of the oscillator's band ends under 30 seeds of offsets that the project does not use,
and a reading of the landed window, search and bounds by hand calculation, gave four more
findings. Each was worked on the tree as below. The figures are from `signoff sim` runs of the
vco, duty and model benches at tt, ss and ff (schematic), and the attempts are listed in the
note on the band range against the mismatch tails.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - No.
     - Failing case
     - Cause
     - Severity
     - Fix
     - Test or run
   * - 21
     - Band 0 at vc = 0.25 V reaches 4.92 GHz at tt and 6.48 GHz at ff for the worst of 30
       seeds, and band 7 at vc = 0.45 V falls to 4.45 GHz at ss, so 1, 4 and 2 of 30 seeds have
       no band for 4 or 7 GHz. The project's seeds gave 0, 2 and 3 unserved at tt, ss and ff.
     - The band range did not reach the mismatch tails. The ring's current is the difference of
       the vc/R1 copy and I_R2, so the offsets of the converter move it most, with a log sigma
       of 0.124 to 0.183 at the end bands and a skew toward slow.
     - high
     - A wider band plan: the base conductance lowered to 0.714 of 1/178.75 S and legs of 0.45,
       1.10 and 2.70 times the base (band 7 at 5.25 times band 0 against 3 before), with the
       source and copy 1.25 times wider, and the reference of the band steps in units.
     - Built. The duty bench serves all 30 seeds at tt, ss and ff, with a least count margin of
       0.23, 1.17 and 0.01 counts (seeds_unserved and count_margin_min met). A seed three sigma
       out is not served: at ff the seeds' log spread in band 0 (mean -0.032, sigma 0.183 over
       28 seeds) puts it at 104.26 counts against a bound of 93. Three binary-weighted legs
       cannot span the 7.8 that both tails need with neighbour steps inside the bounds, and the
       span that attempt 2 took ran the ring past what clkbuf passes when slow and cold.
   * - 22
     - At ss, vc = 0.45 V and trim 7 the pump's up source read -50.5 mV and the converter's
       vc/R1 source in band 7 -46.5 mV, and the passives-low crossing -83.8 mV.
     - At 125 C the kit's Vdsat is the overdrive plus about 0.1 V, and the window's top left
       0.215 V at 0.665 V. The pump's 4% half segments, longer fins at half current, needed 20
       and 45 mV more than the main segments.
     - high
     - The half segments removed (trim of 9 + code fins of 13, 69 to 123% of 62.4 uA), the
       switches widened to 100 and 60 fins, and the window set from the pump (below).
     - Built. The headroom row, which now judges the converter at both ends of the window,
       reads 60.4, 15.2 and 82.0 mV at tt, ss and ff (met). At the passives-low crossing the
       converter's copy in band 7 at the window's top reads -34.1 mV (make crossings).
   * - 24
     - Band 7 at ss is served only up to vc = 0.401 V and band 0 at ff only down to 0.288 V,
       because each bound is the tightest over every parameter file, and the duty bench counted
       at VDD/2, 6.9 mV below the preset tie at ff.
     - Coverage was judged at the window's ends, not as the controller serves it.
     - high
     - Coverage stated as the count margin against the regenerated bounds, counted at the
       preset tie's own voltages from the model's parameter package at the run's conditions.
     - Built. The duty bench reads PRESET_V and PRESET_HIGH_V of the package whose corner,
       supply, temperature and passives match its run, and prints the seeds' log spread at the
       end bands with the count of a seed three sigma out (tail_count_4ghz, tail_margin_4ghz
       and the 7 GHz pair). The bounds are 55 to 93 in band 0 and 57 to 79 in band 7.
   * - 27
     - A window sized at ss still leaves about -30 mV at the passives-low crossing, and one
       sized there was thought to put the slope tap outside and lose 4 GHz in band 0 at ff.
     - Neither headroom branch held at every crossing as first framed.
     - high
     - The window's bottom from the pump's sink and its top from its source at trim 7 at the
       passives-low crossing: 0.25 V to VDD - 0.285 V (0.38 V at 0.665 V, 0.415 V at tt,
       0.45 V at ff), the slope tap lowered to 0.565 VDD so that it lies inside, and coverage
       and bounds redone on that window before the band steps were chosen.
     - Built. The source leaves saturation at 0.387 V and the sink at 0.244 V at the
       passives-low crossing. The range rows, the headroom row, the pump bench, the model's fit
       and lock check, the bounds, the duty bench and the logic bench take the window from
       measure/window.py. The range rows read 1.82, 1.54 and 2.18 GHz at the bottom and 13.29,
       9.65 and 18.30 GHz at the top, with at least 39.6% overlap (vco bench).

Review of counting at ring1 and the band range
----------------------------------------------

A separate check of band service on 30 seeds that the project does not use, which replayed the
controller's search on the oscillator's frequency at ring1, gave two more findings. Each was
worked on the tree as below; the figures are from `signoff sim` runs of the vco, duty, model and
logic benches at tt, ss and ff and from `make crossings` (schematic), and the attempts are in
the notes on the band range from a decoded leg for each band, on band 0's tail at ff and the
units of the source and copy, and on headroom at the passives-low crossing.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - No.
     - Failing case
     - Cause
     - Severity
     - Fix
     - Test or run
   * - 29
     - At the slow-cold crossing the duty bench read 5 of 30 seeds as stopped (count margin
       -57) while their rings ran, because clkbuf's output stayed above 0.29 V; the model
       bench's fit there read the same node.
     - The vco, model and duty benches read the oscillator at clkbuf's output with the
       corrector at its reset state, while the product counts ring1 through the first
       divide-by-2.
     - high
     - The benches read the frequency at ring1 and check that d2a rises once for every two of
       its cycles over the same span (measure/clock.py); out is read for duty alone. The
       parameter files and the controller's tables were regenerated from the model bench
       counting at ring1, which moved the trim steps (SLOPE_STEP1 66 to 63, STEP7 41 to 38).
     - Built. The reader has tests on a recorded run in which out is stopped and ring1 runs
       (tests/cases/ring1_out_stopped). At the slow-cold crossing every seed now reads a
       running ring; one seed is unserved for a real cause (band 7 too slow for 7 GHz, count
       margin -0.09). The d2a check chooses the ring edge direction farther from d2a's rises
       after a run at the passives-low crossing whose d2a rise fell 0.2 ps after ring1's last
       fall (note on the divided-edge check).
   * - 30
     - At ff band 0's three-sigma seed counts over band 0's bound at 4 GHz, and with resistors
       20% high band 7's three-sigma seed counts under its bound at 7 GHz.
     - The band range does not reach the mismatch tails where the bounds are tightest, and in
       band 0 at ff the converter's source and copy, in weak inversion, carry most of the
       spread.
     - high
     - Tail margins printed by the duty bench from every seed's count in both end bands and
       judged as project rows; the source and copy in 32 units and i_min in 4 units, which
       cut band 0's log sigma at ff from 0.260 to 0.224 on the same draws. A decoded leg for
       each band (span 9.3 against 5.25) was built and met both tails at tt, ss and ff, but
       the specification's least Kvco/N at lock fell from 0.760 to 0.686 at ff, so it was not
       kept.
     - Partly built. In the clean-clone CI run of ebf7951, on the binary legs with the units,
       the tail margins read 18.11, 39.73 and -10.68 counts at 4 GHz and 12.97, -0.40 and
       31.39 counts at 7 GHz at tt, ss and ff, every seed is served (least margin 0.00, 0.68
       and 0.30 counts) and the least Kvco/N is 0.772, 0.757 and 0.754 (0.753 at ss in the
       run of da09008, before the duty bench's dividers were started at the nominal's
       values). The two misses stand on the pending list with three attempts
       each; with three code bits no band plan meets the tails and the Kvco/N row together.

Review of the output buffer when slow and cold
----------------------------------------------

A separate check of clkbuf on 30 seeds that the project does not use, every unit its own offset,
gave one more finding. It was worked on the tree as below; the figures are from `make crossings`
and `signoff sim` runs of the buffer bench and the buffer bench under mismatch (schematic), and
the attempts are in the note on clkbuf when slow and cold.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - No.
     - Failing case
     - Cause
     - Severity
     - Fix
     - Test or run
   * - 34
     - At the slow-cold crossing some dies dropped output edges at 7 GHz and never settled (3 of
       30 seeds at 34% input and 1 of 30 at 62%, duty 44.55 to 57.33%).
     - The trim devices starve the merge gate from both rails, and slow and cold both sat near
       threshold at the trim that the corrector held, so mux swung only 0.04 to 0.62 V in the
       nominal. Each was one device with one 20 mV offset, which near threshold moved its current
       about twofold; every failing seed had a weak head device.
     - high
     - The head device in six single-fin units, the foot in three, the reference at 0.4976 VDD,
       1.3 pF on the integrator with 200 ohm in series, whose zero damps the ring that a
       slow-cold seed with a steep trim showed (0.18% still moving after 24 ns). The buffer bench
       under mismatch counts every input period in which out does not rise exactly once
       (buffer_edges, at most 0), and make crossings runs it and the buffer bench at all four
       crossings.
     - Built. At the slow-cold crossing every seed passes every edge and corrects to 48.18 to
       53.67%, and the nominal settles in 9.14 ns; at the other three crossings 47.22 to 53.76%
       with every edge passed (make crossings, schematic). With every unit its own offset the
       slow-cold crossing reads 47.89 to 53.54%, every edge passed (ADASLOPE_BUFFER_UNITS=1).
       In the clean-clone CI run of afb5244 the seeds read 47.99 to 53.12%, 47.89 to 53.80% and
       47.92 to 52.75% at tt, ss and ff with no edge missed; the greatest at ss is 0.14 points
       and the least at ff 0.05 points worse than in the run of ebf7951, set by the
       integrator's gain of about 25 (note on clkbuf when slow and cold).

Review of the charge pump under mismatch
----------------------------------------

A check of the charge pump alone under the specification's offsets, on 30 seeds that the project
does not use, and one reviewer's reading of the landed tree gave two more findings. They were
worked on the tree as below; the figures are from `signoff sim` runs of the pump, pump_mismatch,
duty, preset, model and loop benches at tt, ss and ff (schematic, and model where the loop is
the model's), and the arithmetic is in the note on the charge pump's current under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - No.
     - Failing case
     - Cause
     - Severity
     - Fix
     - Test or run
   * - 35
     - Under the specification's offsets the pump's source current spread 0.29 to 2.41 times
       nominal at tt and 0.19 to 2.73 at ff, the sink 0.14 to 2.57 at ff and the up/down ratio
       0.29 to 2.68 at tt, so about a third of dies would leave 5 to 14 MHz.
     - Every current passed a chain of single devices at about 0.1 V of overdrive (amplifier
       pair and load, pass device and copy, reference diode and feed, master and source, and
       for the sink a copy and a second master), each stage moving the current by 15 to 35% for
       one 20 mV draw. No calibration sees the pump, and the duty bench took the nominal pump
       for every seed.
     - high
     - The reference amplifier drives the source master itself, which removes the pass, copy,
       diode and feed stages. The pair is 32 units a side on a load of 16 units a side whose
       sources drop at least 0.1 V across ideal resistors, the tail is a resistor, the master,
       the sink-side copy and the sink master are 64 one-fin units each, and the source and sink
       segments are one-fin units. The pump bench under mismatch (pump_mismatch) prints the
       spread and, for the seed of the greatest up/down mismatch, the static phase error and the
       reference spur as project rows; the duty bench judges every served seed's bandwidth and
       phase margin with its own pump.
     - Built. Over 30 seeds, codes 0, 4 and 7 and both window ends the source reads 0.873 to
       1.123 times nominal at tt, 0.886 to 1.098 at ss and 0.854 to 1.146 at ff, the sink 0.767
       to 1.252, 0.791 to 1.214 and 0.748 to 1.282, and the mean of the two 0.846 to 1.119,
       0.859 to 1.102 and 0.834 to 1.132. The worst up/down seed gives a static phase error of
       9.6, 8.9 and 8.6 ps and a spur of -71.2, -60.8 and -70.7 dBc (pump_mismatch, clean-clone
       CI run of 1bb1237). With its
       own pump every served seed's loop has a bandwidth of 7.20 to 9.97 MHz at tt, 7.12 to 9.77
       at ss and 7.70 to 10.49 at ff and a phase margin of at least 64.6, 65.1 and 61.5 deg (duty
       bench). A planted +20 mV on one of the 13 source units moves the source current by
       +1.7% and the sink by nothing (tests/test_pump_offset.py). The pump draws about 0.8 mA at
       tt in place of 0.21 mA, and the loop bench's power is 7.89, 7.84 and 8.57 mW.
   * - 38
     - The duty bench read the trim code from the exact slope count rounded down, while the
       product can read a count one either side of it, and near a step that is the next code.
     - Back-to-back windows telescope, so each four-window sum is the real count rounded either
       way, and the difference of the two sums can read any of three whole numbers.
     - medium
     - measure/search.py gives every slope count and trim code that the sequencer can read from
       the two sums, and the duty bench judges each seed's bandwidth and phase margin at every
       one of those codes and prints them. The trimmed gain rows still hold the nominal pump at
       the rounded-down code and say so.
     - Built. A test reads 40, 41 or 42 from sums of 99.65 and 140.30 edges. About half of the
       seeds can read two codes (15, 14 and 16 of 30 at 4 GHz and 10, 19 and 12 of 30 at 7 GHz at tt, ss and ff); the bandwidth
       and phase margin above hold at each.
   * - 36
     - A tail margin from 30 seeds lies inside its own noise. The three-sigma count is count
       exp(m + 3s) (or m - 3s), whose standard error is sigma sqrt(1/30 + 9/58), about 0.43
       sigma: about 9 counts at ff for band 0 (sigma 0.196) and 2.2 counts at ss for band 7. The
       decoded plan's +0.71 at ff was 0.08 of that error and the landed -0.40 at ss is 0.18 of it.
     - The band plan was chosen on the same 30 seeds that judge it, and the margin was printed
       without its error.
     - high
     - Print each tail margin with its standard error, choose the band plan on a pooled second
       set of 30 seeds, and state the margin against that error.
     - Open. The datasheet gives every tail margin with its standard error (measure/tails.py,
       with a test on synthetic draws of known sigma). The second seed set and the plan chosen
       on it wait for the band plan and trim work after the release.
   * - 37
     - The nominal's slope count runs 36.4 to 56.1 over the parameter files (codes 2 to 7), so
       the trim cannot sit near its middle code at every corner, and the range that an even band
       plan needs (about 3.1 times in slope count over files and seeds) exceeds the built trim's
       16/9. With the ring's wire loads doubled the nominal at 7 GHz takes code 7 and a slower
       seed has no higher code (note on the trim range under doubled ring loads).
     - A trim of 9 to 16 fins of the master's density can add range only in fins, since a
       switched reference breaks the overdrive row.
     - high, after the release
     - Centre the nominal's codes over every parameter file with room for the seeds, in one-fin
       steps at the master's density (a 4-bit code of 7 to 22 fins), with the steering switches
       scaled with the top code.
     - Open. It waits for the band plan and trim work after the release: a feasibility table in
       the tables generator, the pump bench at the end codes and the headroom row at the
       passives-low crossing at the top code.
   * - 39
     - Long Kvco reads near the extremes would select every seed. The coarse Kvco ratio carries
       about 13% (finding 28) while the trimmed ratios span 0.902 to 1.108, so every seed lies
       within the coarse error of an extreme, and long reads for all 62 entries a corner cost
       about 28 CPU-minutes over a sign-off already near 150.
     - The duty bench's coarse read is a cycle or two, too short to rank the seeds.
     - medium, after the release
     - Cut the coarse error for every seed first (the tuning runs already read over ten cycles),
       select per row on each seed's own error, and record two clean-clone CI runs.
     - Open. It waits for the duty bench's rework after the release, whose long-read count and
       cpu_s the CPU table will show.
   * - 40
     - At ss, -40 C, passives high, search and slope run before the bias settles.
     - The bias filters and cold beta multiplier outlast BIAS and PRESET.
     - low
     - Stated in the datasheet's start-up sequence.
     - No bench starts from en low.
