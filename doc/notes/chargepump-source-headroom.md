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
the cold corners at 0.04 V of overdrive at code 0.

The trim was then moved to the pump's output: source and sink segments of 64, 4, 8, 16 and 32%
of the reset current, each switched at its gate, with a fixed current into the masters, so that
every segment runs at the master's current density at every code. The steering switches are
slvt, 75 fins up and 45 down. At ss, trim 7 and vc = 0.45 V the up switch drops 10.2 mV, and
the least Vds - Vdsat of the source segments is -50.5 mV (the half segment, 76n long) against
-87.9 mV before; the sink segments at vc = 0.25 V keep -14.3 mV. The row is met at tt (27.6 mV)
and ff (56.3 mV) with the sink's half segment binding (runs vco-CORNER of `signoff sim
signoff/adaslope.toml vco`, schematic). At ss and 125 C the source segments run at 0.15 V of
overdrive (the size is set by 0.1 V at ff and -40 C), and the main segment's Vdsat of about
0.24 V exceeds the 0.205 V that the switch leaves (pump bench at ss). A size that keeps 0.1 V
of overdrive cold cannot keep saturation hot at this window top, so the row stands in the
pending list.

The half segments were later removed and the window was set from the pump at the passives-low
crossing, which meets the row at tt, ss and ff (see the note on the control window).
