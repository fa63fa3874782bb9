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

A second version put an always-on transmission gate between the latch node and `upb` to match the inverter delay. The 50% skew dropped to about 2 ps, but the latch node then drove the 1 fF output wire and the pump switch through the gate, and the 20-80% edges of `upb` stretched to 26 ps to 32 ps at tt and 42 ps to 46 ps at ss, against 8 ps to 11 ps on `up`.

## Cause

In both versions the two outputs saw different drivers. The latch node is a stacked complex gate that also carries the keepers, so it is slower than an inverter and cannot drive an output pin well.

## Fix

Both outputs now come from inverters, with one extra inverter in the `upb` path as described above. This costs four transistors, which were partly recovered by making the hold of the arming node a half-latch keeper (`up_arm_hold_n`, l=60n). The resulting skews are listed with the PFD results. They stay within a few ps at every corner, with 20-80% edges under 20 ps at ss.
