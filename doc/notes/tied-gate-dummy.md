# Dummy gate loads with tied terminals

## Failure

The dummy load on the third ring node and the load match at the buffer input were first drawn as
single devices with drain, source and bulk tied to one rail, used only for their gate
capacitance. At ss and ff ngspice reported "singular matrix" at the devices' internal nodes, and
at ff the transient stopped with "timestep too small".

## Cause

With every terminal but the gate on one net, the internal nodes of the BSIM-CMG device have no
conductive path, so the matrix is singular.

## Fix

Both dummies are small inverters whose output is a local net with its wire load. They load the
ring node with the same gate area and conduct like any other gate.
