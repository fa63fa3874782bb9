# PFD: no operating point at -40 C

## Failure

The first PFD testbench stopped before the transient at every corner run at -40 C (ff, ss and also tt moved to -40 C). The DC solution diverged to NaN on every node, gmin and source stepping both failed, and the transient fallback gave up with "timestep too small". The same deck ran at 25 C and 125 C.

## Cause

The kit's BSIM-CMG models cannot settle a node that sits between two off devices at full supply and -40 C. A single two-input NAND with both inputs low fails the same way at tt and -40 C, so the fault is not in the PFD topology. It converges once the supply is below about 0.5 V, or at -30 C and above.

A second, separate stop came from an ideal source tied straight to a net that only reaches gates (en). At ss and 125 C the run stopped with "timestep too small" on that source's branch. A 1 kΩ series resistor removed it.

## Fix

Testbenches start with the supply at 0 V and ramp it to VDD in 200 ps, so the operating point is solved with every node at 0 V. Static controls (en, nsel0, nsel1, rstb) are ramped with the supply and are driven through 1 kΩ. The top-level deck needs the same ramp whenever it runs a -40 C corner.
