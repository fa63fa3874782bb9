# divm: ratioed latch keepers

## Design

Every latch of divm is a pass gate into a node that an inverter reads, with a weak inverter fed
back onto that node as its keeper. The pass gate and the stage that drives it overdrive the
keeper, so no clocked feedback gate is needed. This takes each flip-flop from 18 to 13 devices.
Reset pulls one master input node past its keeper with a single device while the clock gate
holds the slaves open, so reset needs no NAND in the latch.

## Failure

The first version used 60n keepers with single-fin drivers and pass gates. At tt the slave node
of the q0 flop sat at 0.25 V while its output was high, and out never left 0 V.

## Cause

At 0.7 V a 60n device carries 23 uA against 36 uA for a 20n device of one fin (DC, tt, 25 C),
so it is only 1.6 times weaker. Through a single-fin driver in series with a single-fin pass
gate, the keeper won.

## Fix

The keepers are 300n devices of one fin, which carry 6.5 uA, about a fifth of a 20n device. The
drivers, pass gates, q0 next-state gate and q2 input mux are two fins. The device count stays at
67 against 78 for the clocked keepers.
