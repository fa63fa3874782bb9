# Bias current

## Failure

The beta multiplier was first given a 3.3 kohm source resistor. It settled at about 90 uA
instead of 10 uA, with vbp only 0.21 V, and its operating point did not converge at ff.

## Cause

With 2-fin and 16-fin devices at this current the pair runs near weak inversion, where the
current is about 70 mV over the resistor, not the square-law value that the first estimate
used.

## Fix

The resistor is 10 kohm. The current is 9.4 uA at tt, 9.9 uA at ss and 9.9 uA at ff (bias
block testbench, schematic), and the start-up branch brings it up within 0.2 ns of the enable.

For the jitter budget every device was later given four times its fins and the resistor a
quarter of its value (2.5 kohm). At the same current density the branches carry 36 uA at tt,
39 uA at ss and 36 uA at ff (operating point of the bias alone, schematic).
