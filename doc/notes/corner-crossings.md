# Corner crossings

## Failure

The first run of `make crossings` (the vco, duty, preset and model benches once at four crossings of the corners) failed three crossings in the model bench. Slow and cold (ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1) gave a least closed-loop bandwidth of 4.68 MHz against at least 5 MHz, and later the PFD pulse bench stopped there. Fast and hot at low supply (ff, 0.665 V, 125 C, rscale 0.8, cscale 0.9) stopped in the divider chain's operating point. With passives high against fast transistors (ff, 0.735 V, -40 C, rscale 1.2, cscale 1.1), N = 16 ended the search in band 0 on a final count of 52 and set cal_fail, and N = 28 picked band 5 from vc = 0 against band 4 from the preset voltage.

## Cause

The two stops were bench faults. The PFD bench held en high from time zero, so the PFD never passed through its own reset (see the note on the PFD pulse bench's start), and the divider bench solved its operating point with the clock held and the supply up (see the note on the divider chain at fast, hot, low supply). The bandwidth followed Kvco/N, which spreads by about 1.9 times over the bands and ratios at a fixed pump current, with the filter at its high end when slow and cold. The range check used one pair of bounds for every band, and band 0's V0 lies far above band 7's, so a count of 52 that band 0 serves at 0.43 V failed a bound taken from band 7. The count of band 5 at N = 28 sits at 64 to 65 at the tap, at the search's own decision point, so the small rest of C1's settling from vc = 0 chose between bands 4 and 5, both of which serve.

## Fix

The benches start from the PFD's reset and from a supply ramp. The range checks are by band, with a neighbour step, and the pump is trimmed from the slope count between the preset tap and the raised tap. The second run of `make crossings` (runs named in the generated crossings document, schematic and model) meets every model bench row at every crossing: bandwidth 6.26 to 9.69 MHz, phase margin at least 59.4 deg, lock time at most 8.13 us and random jitter at most 3.31 ps. Passives high against fast transistors ends N = 16 in band 0 on a count of 52 with cal_fail clear (its low bound is 51), and picks band 5 at N = 28 from vc = 0 and from the preset voltage alike. The vco and preset benches meet their range, overlap and preset rows everywhere.

Two crossings still miss rows that their sign-off corner meets. Fast and hot at low supply gives -22.6 mV of headroom on the copied devices (56.3 mV at ff, which runs at -40 C and 0.735 V) and a least trimmed loop gain of 0.822 of nominal over the mismatch seeds (0.885 at ff). Slow and cold, the duty bench stops in its slope stage, where one seed's point at the raised tap fails from every ring start and its operating point solves at no scale of its offsets, so no duty bench row is printed there. Both stand in the pending list (crossing_fast_hot, crossing_slow_cold).
