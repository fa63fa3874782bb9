# Operating point of the oscillator at typical process and 125 C

## Failure

The vco bench run at the typical process, 0.70 V and 125 C, which is not a sign-off corner,
stopped with "Transient op failed, timestep too small" at some band and vc points, while the
same bench ran at tt (25 C), ss (125 C) and ff. ngspice reported singular matrices at the
internal nodes of the ring's starving pmos (n.xvco.xring.nps2_*#t) and of the second divider.
The first-cut circuits lost 3 of the 16 points and those of the first resize 5 (signoff sim with --at
temp=125, schematic). At 120 C every point ran.

## Cause

Not found. It is the operating-point weakness of the OSDI BSIM-CMG devices that the notes on the
charge pump and the cold corner describe, and the resize did not bring it in.

## Fix

None yet. The temperature sweep of V0 uses -40 and 120 C. A run that needs 125 C at the typical
process must solve its operating point another way (for example from a ramped supply) before it
can be trusted.
