# Corner crossings

## Failure

`make crossings` ran the vco, duty, preset and model benches once at four crossings of the corners (schematic and model, runs named in the generated crossings document). The vco and preset benches met every row at every crossing. The duty rows missed as they do at the sign-off corners, and when slow and cold the duty bench stopped because one seed's operating point solved at no scale of its offsets, so it printed no duty there. Three crossings failed rows of the model bench:

| Crossing | Conditions | Failure |
|---|---|---|
| slow and cold | ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1 | least closed-loop bandwidth 4.68 MHz against at least 5 MHz |
| fast and hot at low supply | ff, 0.665 V, 125 C, rscale 0.8, cscale 0.9 | the divider chain's operating point is not found ("timestep too small"), so the bench stops |
| passives high against fast transistors | ff, 0.735 V, -40 C, rscale 1.2, cscale 1.1 | N = 16 ends the search in band 0 on a final count of 52 and sets cal_fail, and N = 28 picks band 5 from vc = 0 against band 4 from the preset voltage |

At passives low against slow transistors (ss, 0.665 V, 125 C, rscale 0.8, cscale 0.9) the greatest bandwidth is 13.991 MHz against at most 14 MHz, which is met with 0.009 MHz to spare.

## Cause

Not analysed in full. The bandwidth moves with Kvco/N and with the filter, and at the slow, cold crossing the lowest bands run with the least gain while the filter's resistor and capacitor sit at their high ends. At the passives-high crossing the search ends N = 16 in band 0, where 4 GHz needs vc near the top of the window, and the final count of 52 falls one count below the range check's bound of 53. Why the search keeps band 0 there was not examined. The divider's failure at fast and hot is an operating-point failure of the same kind as those of the oscillator at 125 C (see the note on the operating point at typical process and 125 C).

## Fix

The divider chain's stop at fast and hot is mended in the bench, which now powers the chain up from 0 V (see the note on the divider chain's operating point at fast, hot, low supply). The bench then runs to its end there and misses the greatest closed-loop bandwidth with 16.459 MHz against at most 14 MHz. The other failures are not mended. Each failing crossing stands in the pending list of the sign-off configuration (crossing_slow_cold, crossing_fast_hot, crossing_passives_high), the duty bench's stop when slow and cold under crossing_slow_cold.
