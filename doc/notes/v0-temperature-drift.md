# Temperature drift of V0

## Failure

At a fixed band and output frequency, vc must move by at most 25 mV from -40 to 125 C at each
process corner with its own supply (tt 0.70 V, ss 0.665 V, ff 0.735 V). The drift below is that
quantity. The band's frequency at vc = 0.35 V and -40 C is read from the line through its points
at vc = 0.25 and 0.45 V, and the vc at which the 125 C line gives the same frequency is compared
with 0.35 V. Every figure comes from the vco bench on the schematic (signoff sim vco --corner X
--at temp=-40,125), in runs build/pin-X-before2 for the circuits of the jitter budget and
build/pin-X-c for the fixed ones, both with the initial condition that the note on the operating
point at typical process and 125 C describes.

| Band | tt before | ss before | ff before | tt after | ss after | ff after |
|---|---|---|---|---|---|---|
| 0 | +4.6 mV | -9.0 mV | +11.1 mV | +4.6 mV | -9.0 mV | +11.1 mV |
| 1 | +8.6 mV | -4.3 mV | +16.1 mV | +2.9 mV | -9.3 mV | +9.9 mV |
| 2 | +11.5 mV | +0.0 mV | +19.1 mV | +2.2 mV | -8.3 mV | +9.2 mV |
| 3 | +14.7 mV | +5.2 mV | +22.0 mV | +2.6 mV | -5.9 mV | +9.2 mV |
| 4 | +17.4 mV | +9.9 mV | +23.9 mV | +3.6 mV | -3.1 mV | +9.5 mV |
| 5 | +21.4 mV | +15.7 mV | +26.8 mV | +5.6 mV | +0.3 mV | +10.5 mV |
| 6 | +25.6 mV | +21.2 mV | +29.7 mV | +8.1 mV | +3.8 mV | +11.9 mV |
| 7 | +30.2 mV | +27.1 mV | +33.1 mV | +11.0 mV | +7.4 mV | +14.0 mV |

Before the fix the top bands failed at every corner (bands 6 and 7 at tt, band 7 at ss, bands 5
to 7 at ff). V0 itself, the zero-frequency intercept of the same lines, moved much more (33 to
57 mV at tt and 53 to 59 mV at ss), because the ring's own drift offsets part of it.

The pin bench judges the requirement itself. It fits every band at -40 and 125 C through three
window points and takes the vc at 125 C that gives the frequency the band has at vc = 0.35 V and
-40 C (signoff sim pin at each corner, schematic). Its lines differ slightly from the two-point
lines above, so its figures differ by a few millivolts. Before the fix V0 moved 21 to 62 mV over
that range, but the band gain also rose with temperature (3 to 27%), so the move at a fixed
frequency was smaller. It was largest in band 7 at every corner:

| Band | tt before | ss before | ff before | tt after | ss after | ff after |
|---|---|---|---|---|---|---|
| 0 | 7.30 mV | -4.38 mV | 12.74 mV | 7.30 mV | -4.38 mV | 12.74 mV |
| 3 | 16.36 mV | 6.88 mV | 23.47 mV | 4.15 mV | -4.34 mV | 10.53 mV |
| 5 | 21.76 mV | 15.15 mV | 27.61 mV | 5.85 mV | -0.21 mV | 11.16 mV |
| 7 | 29.09 mV | 24.96 mV | 32.96 mV | 9.84 mV | 5.45 mV | 13.68 mV |

After the fix the worst band moves 9.84 mV at tt, 5.62 mV at ss (band 1) and 13.68 mV at ff,
and the model case that calibrates with the -40 C fit and runs with the 125 C fit keeps lock at
every corner (pin bench, model).

## Cause

Two drifts of opposite sign meet at vc. I_R2 comes from the beta multiplier, whose devices run
near weak inversion, so it rises nearly in proportion to absolute temperature (by 72% from -40
to 125 C at tt). R1 has no temperature coefficient, so R1 I_R2, the pin, rises with it. The ring
at a fixed starving current runs faster when hot, so at a fixed frequency it needs less current,
which pulls vc down. The two parts were separated with an operating point of bias and converter
with ammeters in the I_R2 and i_min branches (a temporary deck swept with .dc temp, not a
project bench). At tt the pin rose by 31 mV in band 0 and 41 mV in band 7, and the ring's share
was -26 mV in band 0 and -11 mV in band 7.

The two shares part with the band. The ring's share shrinks at the top bands, where the ring
runs at a higher current and its inverters set more of the delay (see the note on ring tuning
compression). The pin's drift grows with the band, because i_min comes from the same bias
current and takes a larger part of R1 I_R2 in band 0, where R1 is largest. A change of the bias
current's temperature coefficient alone moves every band by about the same voltage, so it cannot
close a spread of 22 to 36 mV between bands.

## Fix

The base of I_R2 (the band 0 branch, fourteen times the bias diode) still follows the bias
current, and the three band steps of I_R2 mirror a second reference that rises by only about 20%
from -40 to 125 C. The pin of band b is R1 times the base over 1 + 2b/7 plus a nearly flat part,
so its drift falls with the band as the ring's share does. Band 0 keeps the drift it had.

The reference, in the V-I converter, puts a gate-source voltage across a resistor. An SLVT
device at low current density (32 fins at 17.5 uA at tt and 25 C) holds its own gate-source
voltage across Rg, an R1-type 10 kohm resistor scaled with rscale, through an SLVT follower and
an equal LVT pmos pair, so its current falls by 34 to 37% from -40 to 125 C. A copy of 13/16 of
that current and a copy of 19/16 of 3/8 of the bias diode's current are summed into an 8-fin
diode of the bias diode's size, so the band-step mirrors keep their fins. The sum rises by 20 to
22% over the range against 68 to 72% for the bias current (operating point, tt, ss and ff,
temporary deck). A one-fin copy of the bias current (under 1 uA) trickles into the reference's
high-impedance node, so that the loop has no state without current once the bias is up. The
reference is turned off with en low, and its output is filtered by 20 kohm and 20 pF, the pole
of the bias filter at half its capacitance. A 5 uA, 100 ps kick into the reference settles
within 0.1 ns without ringing at tt 25 C, ss -40 C and ff 125 C (temporary deck).

The sum is 0.92 of the bias diode's current at 25 C rather than equal to it. At ss, band 7 meets
7 GHz (N = 28) near the calibration voltage VDD/2 = 0.3325 V, where the band search reads a
count of exactly 64 and a start from vc = 0 and a start from the preset voltage can pick
different bands. With the sum equal to the bias current that lock point sat 0.3 mV from VDD/2
and the model bench's cold start chose band 6 against band 7 from the preset. At 0.92 it sits at
0.3292 V, 3.3 mV away, and no lock point of any band is closer than 3.3 mV to the calibration
voltage at any corner (model parameters of the fix).

| Attempt | Band steps from -40 to 125 C | tt | ss | ff | Other rows |
|---|---|---|---|---|---|
| before | follow the bias current | 30.2 mV | 27.1 mV | 33.1 mV | met |
| a | flat within 3%, equal to the bias current at 25 C | 4.6 mV | 11.4 mV | 11.1 mV | ff bw_max_mhz 14.106 |
| b | rise 20%, 0.97 of the bias current at 25 C | 11.1 mV | 9.3 mV | 14.1 mV | ss cold start picks band 6 at N = 28 |
| c (fix) | rise 20%, 0.92 of the bias current at 25 C | 11.0 mV | 9.3 mV | 14.0 mV | met |
| d | rise 36%, 0.96 of the bias current at 25 C | not run | not run | 19.7 mV | model bench met at ss, others not run |

Each drift entry is the worst band (runs build/pin-X-before2, -a, -b, -c and -d). In attempt a
the flat band steps raised V0 of the upper bands at -40 C (band 3 at ff from 0.075 to 0.083 V),
which brought band 3 at N = 20 into the control window at vc = 0.2505 V with a closed-loop
bandwidth of 14.1 MHz (model bench, ff). The fix keeps that point below the window. Attempt d
kept V0 of band 7 at ss above 10 mV, which the count bounds of the controller assume, at the
cost of 6 mV of drift margin at ff.

The band lines also change their slope with temperature, so the drift depends on the frequency
chosen. Taken at each band's frequency at vc = 0.25 V the worst band moves by 15.2 mV at tt,
12.5 mV at ss and 18.0 mV at ff, and at vc = 0.45 V by 9.9 mV at tt and 9.9 mV at ff. At ss and
vc = 0.45 V bands 0 to 2 move by 30.5, 29.8 and 26.7 mV, because the slope of the lower bands
grows by 27% from -40 to 125 C at ss. That part belongs to the ring and to band 0's branch,
which the fix leaves alone, and band 0 moved by the same 30.5 mV before. A temperature
coefficient of the converter's gain would be needed to remove it. From -40 to 25 C the worst
band of the fix moves by 5.5 mV at tt, 5.1 mV at ss and 6.5 mV at ff (runs build/pin-tt-c25,
build/pin-ss-c25 and build/pin-ff-c25), so the end points hold the largest drift.

## V0 at the sign-off corners

The knee of each band in the model parameters, fitted by the model bench on the schematic
(signoff sim model --corner X):

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 0.0921 V | 0.1197 V | 0.0917 V |
| 1 | 0.0870 V | 0.1107 V | 0.0882 V |
| 2 | 0.0802 V | 0.0988 V | 0.0829 V |
| 3 | 0.0728 V | 0.0847 V | 0.0771 V |
| 4 | 0.0642 V | 0.0673 V | 0.0706 V |
| 5 | 0.0552 V | 0.0485 V | 0.0642 V |
| 6 | 0.0447 V | 0.0274 V | 0.0576 V |
| 7 | 0.0329 V | 0.0048 V | 0.0507 V |

Band 0 is unchanged, so the controller's high count bound stays at 64 (0.3325 - 0.0917)/(0.25 -
0.0917) = 97.4. Band 7 at ss falls from 0.0361 to 0.0048 V, which raises the low bound to 64
(0.3675 - 0.0048)/(0.45 - 0.0048) = 52.1. A count of 52 now also lies below the range, so the
controller's COUNT_LOW was raised from 52 to 53, and it fails a count of 52 or less.
