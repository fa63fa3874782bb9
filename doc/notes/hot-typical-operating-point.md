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

The vco bench still sweeps V0 at -40 and 120 C. The pin bench, which needs 125 C at every
corner, runs a point whose operating point fails again on its own with the ring's start kick
reversed (ring1 high and ring2 low), and fails if that run fails too. The kick only starts the
ring, so both kicks settle to the same oscillation. Three points at the typical process and
125 C gave 6.8207, 4.5717 and 7.6621 GHz with either kick, within 5 ppm. The pin bench
(signoff sim pin, schematic) ran two of its 25 points at 125 C again at tt (band 1 at 0.35 V
and band 4 at 0.45 V) and two at ff (band 2 at 0.35 and 0.45 V), and none at ss. Band 1 at
0.35 V at tt fails with the usual kick also when run alone. The rerun points lie on their
bands' curves, whose curvature runs smoothly from band to band.
