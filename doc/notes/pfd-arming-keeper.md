# PFD: arming latch without its inverter

## Failure

A lighter arming latch was tried, with five devices on each side in place of seven. The
arming node was held high by a pmos gated by the output latch node (`up_latch`), in parallel
with the `ref` pmos, and held low by a weak nmos gated by `ref` itself. With that nmos at 80n the
arming node fell to 0.15 V within 20 ps of the `ref` edge at tt and up was never asserted. At
300n up was asserted, but on the dn side the arming node fell to 0.35 V as `dn_latch` reached
0.29 V, the latch cleared again and dn peaked at 0.13 V.

## Cause

An nmos gated by the input turns on at the same edge that makes the set pair pull the output
latch low, while the arming node has lost its pull-up and its high-side hold is not yet on. The
arming node carries under 1 fF, so even a weak pull-down wins the race often enough to lose the
edge.

## Fix

The hold-low device must be gated by a node that is high only after reset, which is the
complement of the arming node. The seven-device arming latch with its own inverter
(`up_armb`, `dn_armb`) was kept.
