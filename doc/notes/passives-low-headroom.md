# Headroom at the passives-low crossing

## Failure

At the passives-low crossing (ss transistors, 0.665 V, 125 C, resistors 20% and capacitors 10%
low) the headroom row misses. The vco bench run at that crossing (`make crossings`, run
build/crossings/vco-passives_low: `signoff sim signoff/adaslope.toml vco --corner ss --at
vdd=0.665 --at temp=125 --at rscale=0.8 --at cscale=0.9`, schematic) reads:

- -34.1 mV on the converter's copy (npc) in band 7 at the window's top, 0.38 V;
- -10.1 mV on the beta multiplier's mirror output np1 in every band at both ends of the window,
  where the multiplier's current, which goes as 1/rb squared, is 1.56 times its nominal and holds
  vbn at 0.449 V, leaving np1 0.216 V against its Vdsat of 0.226 V. It is the same in every band
  because the bias does not see the band. The copy's miss hid it in the bench's least figure.

At tt, ss and ff the headroom row is met (60.4, 15.2 and 82.0 mV; vco bench on this tree).

## Attempts

| Attempt | Band plan, source and copy | Band 7 at the window's top | Every band | Run |
|---|---|---|---|---|
| 1 | binary-weighted legs, 1088 fins a side, 3.3 ohm (built, now in 32 units of 34 fins) | -34.1 mV, copy | -10.1 mV, np1 | make crossings on this tree |
| 2 | decoded legs (band 7 at 1.42 times the current), 2048 fins a side in 16 units, 1.5 ohm | -28.5 mV, copy, 11.9 mA, Vdsat 0.261 V against 0.233 V | -10.1 mV, np1 | vco bench at the crossing on commit fee93d4 |
| 3 | decoded legs, 3072 fins a side in 16 units, 1.0 ohm | -21.2 mV, i_min's copy npmc (the copy itself +8.3 mV) | -10.1 mV, np1 | vco bench at the crossing on a copy of fee93d4 with the two sizes changed |

A fourth run on the decoded legs with 4096 fins a side and 0.75 ohm gave +29.8 mV on the copy
and -23.3 mV on npmc, because the lower drop across the source resistors lets more current
through at the window's top (band 7 reached 15.24 GHz against 14.89) and lifts vn under npmc.

Wider source and copy mend the copy but not the row: i_min's copy npmc, 32 fins from VDD to vn,
reads a Vdsat of 0.264 V at 125 C, and np1 misses in every band. Those two would need a wider
i_min mirror and a wider multiplier mirror, and the multiplier's mirror feeds every bias current
of the converter, so each is a change of every band line. The decoded legs were not kept (note on
the band range from a decoded leg for each band), and on the binary legs the copy's current at
the window's top is 1/1.42 of theirs.

## Where 7 GHz locks in band 7 there

On the built binary legs at the crossing, band 7 runs from 8.92 GHz at the window's bottom to
12.76 GHz at its top, band 6 from 8.44 to 12.40 GHz, band 3 from 5.38 to 9.08 GHz and band 2 from
4.62 to 8.01 GHz (same run). A seed reaches 7 GHz in band 7 only when its ring runs at
7/8.92 = 0.78 of nominal or less, and at the window's top only at 7/12.76 = 0.55. On the log
spread of band 7 over the duty bench's seeds at the same crossing (mean -0.027, sigma 0.064,
run build/crossings/duty-passives_low), 0.78 lies 3.5 sigma out and 0.55 lies 8.9 sigma out; at
the corners and the other crossings band 7's sigma runs 0.09 to 0.17. The copy's miss is therefore at a point that a seed reaches
only beyond three sigma. The np1 miss applies at every lock point of that crossing: np1 leaves
saturation by 10 mV, which lowers the multiplier's mirror ratio a little, and the model's
parameter file of that crossing is fitted on the circuit as it runs there, so the controller's
bounds include it.

The row stays unmet at the passives-low crossing, with attempt 1 built and the figures above.
