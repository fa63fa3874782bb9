# Operating point of the oscillator at typical process and 125 C

## Failure

The vco bench run at the typical process, 0.70 V and 125 C, which is not a sign-off corner,
stopped with "Transient op failed, timestep too small" at some band and vc points, while the
same bench ran at tt (25 C), ss (125 C) and ff. ngspice reported singular matrices at the
internal nodes of the ring's starving pmos (n.xvco.xring.nps2_*#t) and of the second divider.
The first-cut circuits lost 3 of the 16 points and those of the first resize 5 (signoff sim with --at
temp=125, schematic). The resized circuits of the jitter budget lost one point (band 4 at
vc = 0.45 V) at tt and 125 C, and the fast process at 125 C failed in the same way.

## Cause

The bench holds the ring's first two outputs at the rails (0 and VDD) while it solves the
operating point that starts each transient. With ring2 held at VDD the stage-two pmos and its
starving devices carry no current and have no drain-source voltage, and at 125 C the OSDI
BSIM-CMG devices then leave a pivot at their internal nodes too small for the solver. Gmin and
source stepping both fail from that state. A lower relative pivot threshold (pivrel = 1e-5)
moved the failure to four other points and to a divider latch, so the ordering was not the
cause.

## Fix

The initial condition holds ring1 at 0.1 VDD and ring2 at 0.9 VDD instead of at the rails, so
every held device keeps a little drain-source voltage. All 16 points then solve at tt and ff at
125 C, and at every corner at -40 C (signoff sim vco with --at temp=-40,125 at tt, ss and ff,
schematic). The frequency of the points that solved either way moved by at most 0.1% (tt,
125 C), which is the spread of the 1.5 ns counting window with a different start phase. The
initial condition only sets where the ring starts, so the oscillator's own operating point is
unchanged.

The pin bench, which needs 125 C at every corner, keeps a second line of defence. A point whose
operating point fails is run again on its own with the ring's start kick reversed (ring1 at
0.9 VDD and ring2 at 0.1 VDD), and the bench fails if that run fails too. The kick only starts the ring, so both
kicks settle to the same oscillation. Three points at the typical process and 125 C gave 6.8207,
4.5717 and 7.6621 GHz with either kick, within 5 ppm. With the initial condition at the rails,
the pin bench (signoff sim pin, schematic) ran two of its 25 points at 125 C again at tt (band 1
at 0.35 V and band 4 at 0.45 V) and two at ff (band 2 at 0.35 and 0.45 V), and none at ss.
