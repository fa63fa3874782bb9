# Band 0's tail at ff and the units of the converter's source and copy

## Failure

With the decoded legs built (band 0 at 0.8 of the former base conductance, source and copy in
16 units of 128 fins), the duty bench at ff (`signoff sim signoff/adaslope.toml duty --corner
ff`, schematic) served every seed but missed the 4 GHz tail: band 0's log spread over the 30
seeds at the preset tap was mean -0.063 and sigma 0.260, so a seed three sigma fast counts 106.17
against band 0's high bound of 94 (tail_margin_4ghz -12.17). On the binary-weighted legs the
same spread had been sigma 0.183 (note on the band range against the mismatch tails), and the
arithmetic of the note on the decoded legs had assumed it would hold.

## Cause

Runs of the duty bench's own oscillator deck at the preset tap in band 0 at ff, with the bench's
30 draws applied to one group of devices at a time (a screening script outside the tree that
calls the bench's deck, draws and reader; schematic), gave the log spread of the frequency
against the nominal circuit:

| Offsets on | Devices | Mean | Sigma |
|---|---|---|---|
| every device | 359 | -0.063 | 0.260 |
| vc/R1 source and copy | 32 | -0.050 | 0.249 |
| vn and vp diodes | 63 | -0.164 | 0.171 |
| ring | 62 | 0.136 | 0.074 |
| follower pair, loads and tail | 17 | -0.002 | 0.068 |
| i_min mirror | 3 | 0.008 | 0.061 |
| bias | 25 | -0.019 | 0.056 |
| I_R2 legs, switches | 27 | -0.007 | 0.038 |
| reference of the band steps | 34 | 0.000 | 0.000 |

The source and copy carry almost all of it. In band 0 at ff and -40 C they pass about 1.3 mA
through 2048 fins, deep in weak inversion, where a unit's offset moves its current by about its
offset over n kT/q (about 26 mV there), and the 128-fin units that band 7's headroom asked for,
with band 0 at 0.8 of its former conductance, run at under half the current density of the
68-fin units before. Each unit carries its own 20 mV draw
whatever its fins, so the spread of the copy's ratio falls only with the number of units. The
diodes' and the ring's means cancel when both carry offsets.

## Fix

The same screening with the units changed, the fins of each group kept (so the circuit without
offsets, and every parameter file and table, is unchanged):

| Source and copy | i_min | Devices | Mean | Sigma | Count of the three-sigma seed, margin to 94 |
|---|---|---|---|---|---|
| 16 units of 128 fins | one device each | 359 | -0.063 | 0.260 | 106.2, -12.2 |
| 32 units of 64 fins | one device each | 391 | -0.079 | 0.224 | 93.9, +0.1 |
| 64 units of 32 fins | one device each | 455 | -0.046 | 0.207 | 92.3, +1.7 |
| 32 units of 64 fins | four units of 8 fins | 400 | -0.085 | 0.224 | 93.4, +0.6 |
| 64 units of 32 fins | four units of 8 fins | 464 | -0.051 | 0.203 | 90.7, +3.3 |

The counts take the nominal's 3.245 GHz at the tap, 51.92 counts at N = 16. On the decoded legs
the source and copy went to 32 units of 64 fins and the i_min mirror to four units of 8 fins, the
row with the fewest devices that meets the tail, and the duty bench at ff then read a tail margin
of +0.71 counts (clean-clone CI run of fee93d4). The 64-unit rows were not taken because the
duty bench's CPU time grows with its device count (a deck of 455 devices ran 17 points in the
time that one of 359 ran 23), and CI's budget has no room for it (CPU time of the sign-off).

The decoded legs were then given up for the least Kvco/N row (note on the band range from a
decoded leg for each band). The binary-weighted legs keep the units: the source and copy are 32
units of 34 fins (1088 fins a side, as before) and i_min four units of 8 fins, so the circuit
without offsets is the one before and only the draws of the duty bench change. On them the duty bench reads band 0 at ff with mean -0.078 and sigma 0.196, a three-sigma count of 103.68 against the bound of 93 (tail_margin_4ghz -10.68; `signoff sim signoff/adaslope.toml duty --corner ff`); with the source and copy in 16 units of 68 fins it had been sigma 0.183 over 28 seeds. That miss stands on the pending list.
