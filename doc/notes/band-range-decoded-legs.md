# Band range from a decoded leg for each band

## Failure

Counted at ring1, as the search counts, with every seed's frequency at the preset tap taken in
band 0 and in band 7 whether or not its search reached them (duty bench on df1b38b and f0f9933,
schematic), the three-sigma seed of the log spread misses the controller's bounds at the slow
end. The figures of the runs at the preset tap are:

| Run | Band 0 mean, sigma | Tail count at 4 GHz, margin to 93 | Band 7 mean, sigma | Tail count at 7 GHz, margin to 57 |
|---|---|---|---|---|
| tt | -0.053, 0.185 | 78.14, 14.86 | -0.061, 0.112 | 69.36, 12.36 |
| ff | not read (a search run read one seed's band 0 as stopped) | | -0.075, 0.127 | 87.86, 30.86 |
| slow-cold crossing | -0.078, 0.212 | 66.41, 26.59 | -0.075, 0.126 | 50.01, -6.99 |
| passives-high crossing | -0.064, 0.236 | 72.81, 20.19 | -0.100, 0.168 | 50.18, -6.82 |

At ff the spread of band 0 over 28 seeds (mean -0.032, sigma 0.183, note on the band range
against the mismatch tails) puts the fast tail at 104.26 counts against 93. At passives-high
seed 26 is unserved at 7 GHz (55.11 counts in band 7 against 57). The bench now runs a search
run that read too slow a ring again for longer, so that every seed counts in the spread.

## Arithmetic

Band 0 at ff must run 93/104.26 = 0.89 of its frequency at the tap, and band 7 at the slow-cold
and passives-high crossings 57/50.0 = 1.14 of it, so the bands must span about 1.28 times more
in frequency, before any margin.

- Three binary-weighted legs. With neighbour steps inside the count bounds they span at most
  5.25 in conductance, the plan that is built (note on the band range against the mismatch
  tails).
- Fewer spread sources. The slow-cold tail needs sigma in band 7 at most 0.082 against 0.126
  (nominal 78.6 counts, mean -0.075), passives-high at most 0.125 against 0.168, and ff's band 0
  at most 0.141 against 0.183. A third less sigma asks for about 2.3 times the units in every
  group that the spread comes from (source and copy, diodes, follower, reference, bias and ring),
  about 300 more devices in the duty deck, which runs one offset a unit, so about twice its 35
  CPU-minutes against the 37 CPU-minutes left under CI's 150.
- Range checks from the die's own line. Mismatch moves a line mostly by its V0, so a fast seed
  keeps the nominal slope. At ff a seed 1.68 times fast at the tap (6.5 GHz) runs 4.8 GHz at the
  window's bottom on the nominal slope of 14.2 GHz/V, and its own line rejects 4 GHz as the fixed
  bound does. At the top a line moved in V0 reaches 7 GHz at the window's top from 52.9 counts
  at slow-cold, 4 counts under the fixed bound of 57, short of the 7 that the tail needs, and each
  failing band would need its own slope count of about 2 us against 1.7 us of lock-time margin.
- A decoded leg for each band. The band code is decoded into seven legs of R1 and I_R2, leg k
  on for every band of k or more, so each band is the band below it plus one leg and every step
  can be chosen. Choosing each step at 0.87 of the ratio of the count bounds that the search
  steps across (H of the upper band over L of the lower), at every parameter file, with band 0 at
  0.8 of the former base conductance, gives bands of 0.80, 1.24, 1.88, 2.74, 3.74, 4.88, 6.20 and
  7.46 times that base, a span of 9.3 against 5.25. On the fitted lines, extrapolated above the
  former band 7 at the local slope of log frequency against log conductance, band 0's count at
  4 GHz at ff falls from 62.8 to 51.9 (0.83) and band 7's count at 7 GHz at slow-cold rises from
  77.7 to about 98.5 (1.27). The decoder is 44 static devices and the legs add 8 switches.

The decoded legs are chosen. The count at ring1 no longer passes clkbuf, so the top band may
run faster than clkbuf passes: band 7 at the window's top at ff would run about 22 GHz, and the
divider chain of the model bench (div2, div2 and divm at code 0, 1 kohm source, ff) counted 16
edges a window at clocks of 18, 22, 26 and 30 GHz.

Band 7 then carries 1.42 times its former current at the window's top, which the converter's
copy must carry at 0.665 V. At ss the copy's Vdsat there is 0.252 V with 96-fin units, so the
source and copy units go from 68 to 128 fins and their source resistors from 3.3 to 1.5 ohm,
which gave 31.5 mV of headroom at ss and -28.5 mV at the passives-low crossing in band 7 at the
window's top (vco bench, schematic), against 15.2 and -34.1 mV before.
