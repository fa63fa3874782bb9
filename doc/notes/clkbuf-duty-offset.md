# clkbuf duty offset

## Design

clkbuf selects `in` or `ref` with a NAND-NAND multiplexer and drives `out` through two inverters. The ring path passes four inverting stages (ring gate, merge gate, first inverter, output inverter). A rise and fall skew in one stage shifts the output duty, but the next stage undoes it when both stages have the same skew. The stages are therefore sized in matched pairs: the merge gate is the ring gate scaled by three, and the two inverters share one p/n ratio apart from the final trim.

## Failure

The first cut gave 48.2% to 49.3% output duty at 7 GHz for a 50% input, tt, ss and ff. The merge gate (2 p fins against two four-fin n devices in series) rose about 1.8 ps slower than it fell, while the ring gate skewed much less. The two did not cancel, and the error grew at ss where the p devices are weakest (p/n current ratio 0.83 at ss, 0.89 at tt, 0.95 at ff).

## Fix

The merge gate was given the same stack ratio and a similar fanout as the ring gate, and the output inverter p/n ratio was trimmed to 42/39 fins. The remaining duty error is below 0.6% at every corner for edge rates of 10 to 58 ps at the ring node.

A trim of one p unit in the output inverter moves the duty by about 0.5% at 7 GHz, so the ratio should not be changed without repeating the corner runs.
