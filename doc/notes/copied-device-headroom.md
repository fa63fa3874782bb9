# Headroom of the copied devices

## Failure

The headroom row of the vco bench (least Vds - Vdsat over the copied devices at vc = 0.45 V in
every band, and the pump's source at vc = 0.45 V and sink at vc = 0.25 V at trim 7 with their
switches on) is missed at every corner that was run (schematic, operating points of the vco
bench):

| Corner | Least headroom | Binds at | Pump source | Pump sink |
|---|---|---|---|---|
| tt | -112.8 mV | ring starving pmos, band 7 | +63.9 mV | +109.4 mV |
| ss | -152.4 mV | ring starving pmos, band 7 | -20.9 mV | +77.1 mV |
| ff | -83.0 mV | ring starving pmos, band 7 | +130.4 mV | +131.6 mV |

At the slow and cold crossing (ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1) the operating point
of bands 1 to 7 is not found, so the bench stops there and prints no figure.

## Cause

The operating point holds each ring stage at its trip point, where the gates of the 120-fin lvt
inverter devices sit near mid-supply. The starving pmos units then see 32 mV across them in band
7 at tt (sp1 at 0.668 V) against a Vdsat of 145 mV, and the nmos units 24 mV against 106 mV, so
the ring's current at this point is set by the inverter devices and not by the starving ones.
The pump's up source at ss has the 0.215 V between VDD and vc to share with its switch (48 mV),
which leaves it 21 mV short of saturation at trim 7. The V-I converter, bias and pump sink keep
a positive margin at tt.

## Fix

Not made in this tree. The row stands in the pending list of the sign-off configuration with
these figures. The ring's starving devices and the pump's up source need either more headroom
(lower-threshold starving units, a shorter up switch drop) or a smaller overdrive at the top of
the window.
