# Charge pump current under mismatch

## Failure

The pump alone under the specification's offsets (30 seeds, every device at its own 20 mV
threshold draw, DC operating points at mid-window, codes 0, 4 and 7) spread its source current
0.29 to 2.41 times nominal at tt, 0.44 to 2.03 at ss and 0.19 to 2.73 at ff, its sink 0.14 to
2.57 at ff, and its up/down ratio 0.29 to 2.68 times nominal at tt. On the loop bench's loop a gain
of 0.62 and 1.46 times nominal already gives 5.4 and 13.6 MHz, so about a third of dies would leave
the specification's 5 to 14 MHz. No bench saw it, because the slope count runs with the pump held
and the duty bench took the nominal pump for every seed.

## Each stage's share

The pump copied its reference current through five stages of single devices: the reference
amplifier (a one-fin pmos pair on a two-fin nmos mirror), the pass device and its copy, the
reference diode and its feed, the pmos master and the source segments, and for the sink a pmos
copy of the master, the nmos master and the sink segments. Each device was given +20 mV on its
own, and the change of the source and sink current was read from the pump's operating point at
code 4 and vc = 0.33 V (pump alone, schematic). The shares below are the root sum of squares of a
stage's devices, in percent of the current, so that they add in quadrature to the linear sigma.

| Stage | tt: source, sink, up/down | ss | ff |
|---|---|---|---|
| amplifier pair | 15.5, 14.5, 1.0 | 14.3, 12.9, 1.4 | 15.2, 14.4, 0.8 |
| amplifier load | 24.7, 23.1, 1.7 | 24.8, 22.3, 2.5 | 23.2, 22.0, 1.3 |
| pass device and copy | 24.3, 22.7, 1.7 | 16.2, 14.6, 1.6 | 31.8, 30.0, 1.8 |
| reference diode and feed | 29.1, 27.1, 2.1 | 23.2, 20.9, 2.4 | 34.5, 32.6, 2.0 |
| pmos master and source segments | 25.5, 18.0, 17.0 | 19.1, 13.0, 12.9 | 30.8, 21.9, 20.6 |
| sink copy, nmos master and sink segments | 0, 33.3, 33.3 | 0, 26.5, 26.5 | 0, 38.9, 38.9 |
| all | 54.3, 58.5, 37.6 | 44.6, 46.8, 29.8 | 62.6, 68.1, 44.1 |

Every stage carries 15 to 35%, so no single fix reaches the room that the loop leaves. The loop
gain may move 0.62 to 1.46 times nominal, the oscillator's trimmed gain takes 0.90 to 1.11 of that,
and a seed can read a trim code either side of its exact slope count, one code being 8 to 11% of
current. The pump's mean current (what the loop sees) therefore needs a sigma near 6%, so that 30
seeds stay within about 0.87 to 1.13.

## Levers

A one-fin slvt device at 30 nm, 4.8 uA and 0.12 V of overdrive has a gm/Id near 10 per volt at tt,
so one 20 mV offset moves its current by about 20%, and n units in parallel by 20%/sqrt(n).

- Fewer copies. The amplifier can drive the source master itself, so the current that it defines
  flows in the master and the pass device, its copy, the reference diode and the feed go. That
  removes the two stages of 24 to 35% each at no cost in headroom.
- Units in the amplifier. The pair's offset adds straight to the voltage that sets the current, so
  a sense point at 0.48 VDD (0.34 V at tt) in place of VDD/4 halves its share, and 32 units a side
  bring it to about 2%. The load's share falls to under 1% with 16 units a side whose sources drop
  0.2 V across ideal resistors, which carry no mismatch.
- Units in the masters. The source master, the copy that feeds the sink side and the sink master
  sit in the reference branch, away from vc, and 64 one-fin units each (0.32 mA at tt) cut each
  share to about 3%.
- Units in the segments. The source and sink segments are split into one-fin units, 13 of them at
  code 4, which leaves about 6% each. Their overdrive cannot rise, because the window's top and
  bottom already take their headroom (36 and 28 mV of Vds - Vdsat at ss).
- A longer channel would give more units at the same overdrive and current. At 120 nm a pmos_slvt
  fin carries 1.47 uA at 0.12 V of overdrive, three times the units of the 30 nm fin, but needs
  21 mV more Vdsat (tt, 0.2 V drain), which the segments at ss cannot spare. It is not used.

The amplifier's tail is an ideal resistor, since a tail current source of single devices moved the
amplifier's balance, and the mean current by 2 to 10% at ss, through its own offset.

## Chosen design

With the amplifier driving a 64-unit master and the segments in units, the same one-device runs
predict these shares (code 4, vc = 0.33 V, pump alone, schematic):

| Stage | tt: source, sink | ss | ff |
|---|---|---|---|
| amplifier pair, 32 units a side | 2.0, 1.9 | 2.1, 1.9 | 2.0, 1.9 |
| amplifier load, 16 units a side | 0.6, 0.5 | 0.6, 0.6 | 0.5, 0.5 |
| source master, 64 units | 2.8, 2.6 | 2.1, 1.9 | 3.4, 3.2 |
| source segments, 13 units | 6.2, 0 | 4.7, 0 | 7.5, 0 |
| sink copy and master, 64 units each | 0, 3.7 | 0, 2.9 | 0, 4.4 |
| sink segments, 13 units | 0, 6.3 | 0, 5.4 | 0, 7.1 |
| all | 7.1, 8.0 | 5.6, 6.7 | 8.5, 9.2 |
| up/down ratio | 9.6 | 7.7 | 11.3 |

The amplifier and the source master move both currents together, so the mean current's sigma is
about 6% at tt and ff and the up/down ratio's about 10%. At code 0 the segments have nine units and
the sigma of each side rises by about 1.2 points. The copied devices keep their current density,
so the overdrive and headroom rows stand as before. The pump draws about 0.8 mA at tt in place of
0.21 mA, which adds about 0.4 mW.

A planted offset checks the arithmetic: +20 mV on one of the 13 source units at code 4 raises the
source current by gm/Id x 20 mV / 13, about 1.7% at tt, and leaves the sink as it was.

## Result

The pump bench under mismatch (pump_mismatch, 30 seeds, codes 0, 4 and 7 at both window ends,
operating points, schematic) reads:

| Figure against nominal | tt | ss | ff |
|---|---|---|---|
| source current | 0.873 to 1.123 | 0.886 to 1.098 | 0.854 to 1.146 |
| sink current | 0.767 to 1.252 | 0.791 to 1.214 | 0.748 to 1.282 |
| mean of the two | 0.846 to 1.119 | 0.859 to 1.102 | 0.834 to 1.132 |
| up/down ratio | 0.781 to 1.247 | 0.812 to 1.197 | 0.757 to 1.292 |

The sink spreads more than the source because it passes two more sets of 64 units. The widest
spreads are at code 0, where the segments have nine units. Seed 18 has the greatest up/down
mismatch at every corner, and at its worst point (code 0, window top) PFD, pump and filter with
its offsets settle at a static phase error of about 9 ps with a reference spur of -71, -61 and
-71 dBc at tt, ss and ff. Every served seed of the duty bench, each with its own pump at every
trim code that it can read, keeps a closed-loop bandwidth of 7.12 to 10.49 MHz and at least
61.5 deg of phase margin over tt, ss and ff, and 6.49 to 11.14 MHz with at least 59.7 deg over
the four crossings (runs duty-CORNER of `signoff sim` and `make crossings`, schematic with the
model's loop). The planted offset moves the source by +1.71% at tt (tests/test_pump_offset.py).
