# Charge pump mirrors in weak inversion

## Failure

The pump bench (`signoff sim signoff/adaslope.toml pump --corner CORNER`, schematic) showed
every copied device of the pump at or below threshold. The reference diode and the trim units ran
at 1 mV of overdrive at tt, the nmos master and the sink at -15 mV, and the pmos master and the
source at 25 mV. At that bias one 20 mV threshold offset moves a copied current by tens of
percent.

| Least overdrive of the copied devices | tt | ss | ff | ss, 0.665 V, -40 C |
| --- | --- | --- | --- | --- |
| rvt mirrors at 1.2 uA per fin | -15 mV | -31 mV | -6 mV | -2 mV |
| after the fix | 116 mV | 120 mV | 102 mV | 104 mV |

## Cause

The mirrors were sized at about 1.2 uA per fin with rvt devices of 40 nm, which keeps the pump
small but puts the gate near threshold at every corner.

## Fix

Each mirror now runs at a current density that gives at least 0.1 V of overdrive at the lowest
trim code (68%) and the coldest corner, where the overdrive at a given current is least.

- The reference pass device and its copy are slvt, 80 nm, two fins. The slvt threshold keeps the
  amplifier output near the voltage of its load diode.
- The trim units are tied to the reference density by the 4% step, one fin for 1.2 uA. They are
  slvt at 400 nm, which gives 0.11 V or more of overdrive at that density, and the reference
  diode is the same device. The slvt threshold leaves the pmos copy above it 0.1 V of headroom
  or more.
- The pmos master and the source are slvt, 24 nm, four and eight fins, and the nmos master and
  the sink are slvt, 20 nm, two and four fins. Short channels give the least vdsat for the
  overdrive that the lowest trim code needs.
- The trim switches are slvt, because pbias now sits near 0.3 V.
- The up switches grow from 24 to 64 fins and the down switches from 24 to 32, so that the
  switch drops about 15 mV at code 7 (see the note on the charge pump source headroom).
- The pbias hold switch grows to 8 fins so that it holds the slvt source off at 125 C.

The pump's supply current at code 4 with the switches off stays within 2% of its former value
(218.6 against 217.6 uA at tt, 291.3 against 286.3 uA at ff). The short sources have more output
conductance than the former 40 nm devices. At code 4 and tt, up and down now differ by +11.6% at
vc = 0.25 V and -5.5% at 0.45 V (pump bench, both sides steered into vc), against about +-4%
before. They still match at vc = v(nbias), near 0.31 V at tt.
