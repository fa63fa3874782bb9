# Headroom at the passives-low crossing

## Failure

At the passives-low crossing (ss transistors, 0.665 V, 125 C, resistors 20% and capacitors 10%
low) the headroom row misses. The vco bench run at that crossing
(`signoff sim signoff/adaslope.toml vco --corner ss --at vdd=0.665 --at temp=125 --at rscale=0.8
--at cscale=0.9`, schematic) reads:

- -28.5 mV on the converter's copy (npc) in band 7 at the window's top, 0.38 V, where the copy
  carries 11.9 mA and vn stands at 0.418 V; the kit's Vdsat there is 0.261 V against a drain to
  source voltage of 0.233 V;
- -10.1 mV on the beta multiplier's mirror output np1 in every band at both ends of the window,
  where the multiplier's current, which goes as 1/rb squared, is 1.56 times its nominal and holds
  vbn at 0.449 V, leaving np1 0.216 V against its Vdsat of 0.226 V. It is the same in every band
  because the bias does not see the band. The copy's miss hid it in the bench's least figure.

At tt, ss and ff the headroom row is met (60.4, 28.2 and 82.0 mV, both bound by the pump's sink
at trim 7; vco bench on this tree).

## Attempts

| Attempt | Source and copy | Band 7 at the window's top | Every band | Run |
|---|---|---|---|---|
| 1 | 16 units of 68 fins, 3.3 ohm, binary-weighted band legs | -34.1 mV, copy | not printed (the bench printed the least) | make crossings on the tree before the decoded legs |
| 2 | 16 units of 128 fins, 1.5 ohm, decoded legs (built) | -28.5 mV, copy | -10.1 mV, np1 | vco bench at the crossing, this tree |
| 3 | 16 units of 192 fins, 1.0 ohm, decoded legs | -21.2 mV, i_min's copy npmc (the copy itself +8.3 mV) | -10.1 mV, np1 | vco bench at the crossing on a copy of this tree with the two sizes changed |

A fourth run with 256-fin units and 0.75 ohm gave +29.8 mV on the copy and -23.3 mV on npmc,
because the lower drop across the source resistors lets more current through at the window's
top (band 7 reached 15.24 GHz against 14.89) and lifts vn under npmc.

Attempt 3 mends the copy but not the row: i_min's copy npmc, 32 fins from VDD to vn, reads a
Vdsat of 0.264 V at 125 C, and np1 misses in every band. Those two would need a wider i_min
mirror and a wider multiplier mirror, and the multiplier's mirror feeds every bias current of
the converter, so each is a change of every band line. The larger source and copy were not
built: they add half as much gate area on g1, the follower's output, and buy no met row.

## Where 7 GHz locks in band 7 there

At the crossing band 7 runs from 11.14 GHz at the window's bottom to 14.89 GHz at its top, band
6 from 10.09 to 14.16 GHz and band 2 from 4.32 to 7.59 GHz (vco bench at the crossing). The
nominal circuit serves 7 GHz in band 2 or 3. A seed reaches 7 GHz in band 7 only when its ring
runs at 7/11.14 = 0.63 of nominal or less, and at the window's top only at 7/14.89 = 0.47. On the
log spread of band 7 over the duty bench's seeds (sigma 0.11 to 0.17 at the corners and
crossings), 0.63 lies 2.7 to 4.2 sigma out and 0.47 lies 4.4 to 6.9 sigma out. The copy's miss
is therefore at a point that no seed within four sigma locks at. The np1 miss applies at every
lock point of that crossing: np1 leaves saturation by 10 mV, which lowers the multiplier's
mirror ratio a little, and the model's parameter file of that crossing is fitted on the circuit
as it runs there, so the controller's bounds include it.

The row stays unmet at the passives-low crossing, with attempt 2 built and its figures above.
