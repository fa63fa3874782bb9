# V-I converter headroom

## Failure

The converter was first drawn with an NMOS pass device whose drain fed a diode-connected PMOS,
as a follower that forces vc across R1. At vc = 0.45 V the source of the pass device sits at
0.45 V while the PMOS diode holds its drain near VDD - 0.35 V = 0.35 V, so the pass device has no
drain-source voltage at the top of the lock window.

## Cause

Two stacked gate-source drops do not fit in 0.7 V with the window reaching 0.45 V.

## Fix

The amplifier drives the gate of a PMOS current source whose drain is the R1 node, so only one
device stands between VDD and R1 (0.25 V of headroom at vc = 0.45 V). A matched copy of that
source feeds the subtraction node, where the I_R2 sinks take their share and an NMOS diode of
18 units takes the rest as the ring bias vn. The amplifier input pair is SLVT so that it stays
in saturation down to vc = 0.25 V. The R1 node tracks vc within 4 mV from 0.2 to 0.45 V (tt).
