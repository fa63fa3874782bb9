# Charge pump source headroom at the slow corner

## Failure

At the ss corner (0.665 V, 125 C) with trim code 7 and vc = 0.45 V, the up source `Nsource` is
out of saturation by 88 mV (Vds - Vdsat, pump bench, schematic). It meets the row at tt (+10 mV),
ff (+81 mV) and at ss, 0.665 V and -40 C (+11 mV), and the sink meets it everywhere (least +13 mV
at ss). The pmos copy `Ncopyn` sees the drop of the source at vc = v(nbias), about 0.41 V at ss
and code 7, so it loses saturation too, and the down current at code 7 comes out 14% of its
master short. The trim units at code 7 lose 28 mV of saturation at ss.

| ss, code 7, vc = 0.45 V | before the overdrive fix | after |
| --- | --- | --- |
| overdrive of `Nsource` | about 0.03 V | 0.22 V |
| Vds - Vdsat of `Nsource` | -21 mV | -88 mV |

## Cause

The source and its switch share 0.215 V at vc = 0.45 V and 0.665 V. At 125 C a pmos device at
0.1 V of overdrive already has a Vdsat near 0.2 V. The source is sized for 0.1 V of overdrive at
code 0 at the cold corners (ff, and ss at -40 C), where the overdrive at a given current is
least, and code 7 carries 1.82 times the current of code 0. At ss and 125 C the lower mobility
then raises the overdrive at code 7 to 0.22 V, and Vdsat to about 0.29 V.

## Fix

Not mended. The up switch was widened to 64 fins, which leaves it about 15 mV, and the source
uses the shortest channel that keeps 0.1 V of overdrive at code 0, which gives the least Vdsat.
A source that holds saturation at ss and code 7 would need about 2.2 times the fins, which puts
the cold corners at 0.04 V of overdrive at code 0. A trim at the output (source and sink
segments switched at their gates, so that the overdrive does not move with the code) would leave
only about 15 mV at ss, because Vdsat at 0.1 V of overdrive is 0.2 V there. The row stands in
the pending list.
