# PFD: skew between up and upb

## Design

Each side of the PFD stores its state on an output latch node (`up_latch`, `dn_latch`) that is low while the output is asserted. Three inverters take the outputs from it. One inverter gives `up` directly. A second inverter (`up_early`) with a light load feeds the third, which gives `upb`. The `up` inverter is kept at 2 fins so that its single stage is as slow as the two stages of the `upb` path, and both outputs are driven by inverters of similar strength. The dn side is built the same way.

## Failure

The first version drove `upb` straight from the latch node and `up` through one inverter. `up` trailed `upb` by one inverter delay on every edge.

| corner | up rises after upb falls | up falls after upb rises |
| --- | --- | --- |
| tt | 13.2 ps | 10.0 ps |
| ss | 19.9 ps | 15.5 ps |
| ff | 8.7 ps | 6.5 ps |

A second version put an always-on transmission gate between the latch node and `upb` to match the inverter delay. The 50% skew dropped to about 2 ps, but the latch node then drove the output load through the gate, and the 20-80% edges of `upb` stretched to 26 ps to 32 ps at tt and 42 ps to 46 ps at ss, against 8 ps to 11 ps on `up`.

## Cause

In both versions the two outputs saw different drivers. The latch node is a stacked complex gate that also carries the keepers, so it is slower than an inverter and cannot drive an output pin well.

## Fix

Both outputs now come from inverters, with one extra inverter in the `upb` path as described above. This costs four transistors, two of which were recovered by making the hold of the arming node a half-latch keeper (`up_arm_hold_n`, l=60n). Skews are the time of the `up` edge minus that of the `upb` edge (and likewise for dn) at 50% of the supply, with zero phase error and each output loaded by 1 fF and a 12-fin pump switch.

| corner | up set | up clear | dn set | dn clear | slowest 20-80% edge |
| --- | --- | --- | --- | --- | --- |
| tt | -0.4 ps | -2.2 ps | -0.8 ps | -1.7 ps | 14 ps |
| ss | +0.4 ps | -3.3 ps | -0.4 ps | -2.4 ps | 23 ps |
| ff | -0.7 ps | -1.6 ps | -1.0 ps | -1.2 ps | 9 ps |
| ss, -40 C | -0.9 ps | -2.3 ps | -1.0 ps | -2.0 ps | 18 ps |
| ff, 125 C, 0.665 V | -0.1 ps | -2.4 ps | -1.0 ps | -1.6 ps | 13 ps |

Note that the pairs cross near mid-supply (0.27 V to 0.40 V), where both pump switches of a pair conduct only weakly, because the switch sources sit near 0.45 V (pmos) and 0.25 V (nmos). In the testbench the pump source node (`psource`) moves by 70 mV to 110 mV at the edges. Offsetting each pair by resizing its output inverters was tried. It moved the crossings to about 0.18 V (up pair) and 0.45 V (dn pair) and halved the excursion of `psource`, but the skew grew to 16 ps to 20 ps at ss, so the matched sizing was kept.
