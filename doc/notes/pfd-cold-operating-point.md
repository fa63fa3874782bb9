# PFD: no operating point at -40 C

## Failure

The first PFD testbench stopped before the transient at ff and at ss, -40 C. The DC solution went to NaN on every node, gmin and source stepping both failed, and the transient fallback gave up with "timestep too small". With the ss models and a 0.735 V supply the deck also failed at -20 C and 0 C. It ran at 25 C and 125 C at every corner.

A second, separate stop came from an ideal source tied straight to a net that reaches only gates (en). At ss and 125 C the run stopped with "timestep too small" on the branch of that source.

## Cause

The first stop is the operating point failure of the OSDI models already seen on the charge pump, and it is not specific to the PFD. A single two-input NAND with both inputs low fails the same way at tt and -40 C. It converges with the supply below about 0.5 V, or at -30 C and above.

The cause of the second stop was not found.

## Fix

Either of two testbench settings removes the first failure for the PFD at ff and at ss, -40 C: `.options rshunt=1e9`, or a supply that ramps from 0 V to VDD in 200 ps so that the operating point is solved with every node at 0 V. The PFD and divm results were taken with the ramp, and with en, nsel0, nsel1 and rstb ramped with the supply.

Static controls are driven through 1 kΩ, which removes the second failure.
