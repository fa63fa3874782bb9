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

## Result, and why the decoded legs were not kept

The decoded legs were built (commit fee93d4 of this tree: 44 static decoder devices, seven legs
of R1 and I_R2, source and copy in 128 fins and 1.5 ohm) and the duty bench was run at tt, ss
and ff with every parameter file and the tables regenerated from them (`signoff sim
signoff/adaslope.toml duty --corner CORNER`, schematic; the 32-unit rows are the clean-clone CI
run of fee93d4):

| Source and copy | Corner | Tail margin 4 GHz | Tail margin 7 GHz | Kvco/N least, greatest | Icp Kvco/N least, greatest |
|---|---|---|---|---|---|
| 16 units of 128 fins | tt | 20.65 | 27.86 | 0.759, 1.523 | 0.810, 1.056 |
| | ss | 41.86 | 11.06 | 0.780, 1.362 | 0.780, 1.095 |
| | ff | -12.17 | 50.60 | 0.706, 1.556 | 0.890, 1.116 |
| 32 units of 64 fins, i_min in units | tt | 27.80 | 28.22 | 0.752, 1.615 | 0.802, 1.054 |
| | ss | 46.67 | 11.50 | 0.756, 1.484 | 0.771, 1.070 |
| | ff | 0.71 | 51.30 | 0.686, 1.586 | 0.812, 1.114 |

Every seed was served at every corner in both. The second row set meets both tails at tt, ss
and ff (the note on band 0's tail at ff and the units of the source and copy gives the units),
and at the slow-cold and passives-high crossings the 16-unit plan left 3.46 and 4.54 counts at
7 GHz. But the specification's least Kvco/N at lock against nominal, 0.760 at ff on the binary
legs, fell to 0.686: at ff the nominal circuit ends 4 GHz in band 1 (band 0 counts 51.9 at the
tap, under its low bound of 55), and a seed only 6% fast stays in band 0, whose conductance is
0.646 of band 1's, and locks near the window's top.

The conflict is arithmetic. A seed that ends one band below the nominal's has about the ratio of
the two bands' conductances times its own slope factor, so the least Kvco/N holds 0.75 only
where the step between the bands that seeds cross is under about 1.33. The top bands' bounds
(56 to 79 or 80) cap their steps at 1.20 to 1.30, so a span of 9.3 puts steps of 1.46 to 1.55 on
the low bands, and 4 GHz at ff needs band 0 under 52.3 counts at the tap for its three-sigma
seed (bound 94 over exp(-0.084 + 3 x 0.224)) while the nominal circuit needs 55 to stay in band
0, so the nominal at ff sits in band 1 and its fast seeds drop a step of 1.55. Steps of 1.33 from
band 0 would reach only about 5.7 of the 9.3 span. With three band-code bits and this window no
band plan meets both the three-sigma tails and the least Kvco/N row.

The least Kvco/N row is the specification's and was met; the tail margins are the project's own
rows for this review. The binary-weighted legs of the note on the band range against the mismatch
tails are therefore kept, with the source and copy in 32 units of 34 fins and i_min in units of
four (same fins, so the same nominal circuit and parameter files), and the tails that they miss
stand on the pending list with these attempts.
