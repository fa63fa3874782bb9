# Logic bench cases on the decoded legs

## Failure

With the decoded legs and the tables regenerated from them, the logic bench (`signoff sim
signoff/adaslope.toml logic --corner tt`, model parameter files of this tree) failed two of 38
cases:

- lock_n16 on the ss parameter file: the controller counted band 4 (109), band 2 (64), band 3
  (87) and band 2 again (65), and locked in band 2, but the bench's replay of the search reported
  that it needed band 1.
- below_bottom on the ss parameter file: the search ended in band 0 with a count of 94, inside
  band 0's bounds of 55 to 94, so cal_fail was not set.

## Cause

The replay kept one count a band, so band 2's second count (65) stood in for its first (64) at
the step that the controller took on the first. Over 64 the step clears bit 1 and the rule goes
to band 1. The counts of a band counted twice can differ by one, since each window reads the
whole number below or above the real count, and on the ss lines band 2 meets 4 GHz at a count of
64.3, on the target.

The below_bottom reference of 12 ns (1.33 GHz at N = 16) lay under band 0 at the window's bottom
on the former band plan. Band 0 of the decoded legs runs at 0.8 of the former base conductance,
and at ss its count at that reference fell to the bound itself.

## Fix

The search reader (measure/search.py) takes the counts as the ordered list of (band, count) pairs
that a run recorded, each in its turn, as well as a map of one count a band, and the replay gives
it the list. Its tests hold the ss counts in both orders and a run that departs from the rule.

below_bottom now asks for a 13 ns reference, 1.23 GHz at N = 16, which counts 130, 102 and 171 in band 0
at tt, ss and ff. A longer period does not suit the model: in BIAS the phase detector runs with
fb held, so the pump sources its full current, and the model's pump has no output compliance.
At 16 ns the model's vc passed VDD + 50 mV at 1.83 us at ff, before BIAS ended, and the filter's
rail check stopped the run. The transistor pump's source leaves saturation near VDD instead, and
the tie pulls vc back in PRESET.

With both changes the logic bench passes 38 of 38 cases.

The decoded legs were not kept (note on the band range from a decoded leg for each band). On the
binary-weighted legs, with the tables regenerated from the model bench counting at ring1, both
changes stay: the replay takes the counts in their turn, and below_bottom's 13 ns reference
counts 155, 119 and 204 in band 0 at tt, ss and ff, over band 0's bound of 93. The logic
bench passes 38 of 38 cases (`signoff sim signoff/adaslope.toml logic --corner tt`).
