# clkbuf duty offset

## Design

clkbuf selects `in` or `ref` with a NAND-NAND multiplexer and drives `out` through two inverters. The ring path passes four inverting stages (ring gate, merge gate, first inverter, output inverter). A rise and fall skew in one stage shifts the output duty, but the next stage undoes it when both stages have the same skew. The stages are therefore sized in matched pairs. The merge gate is the ring gate scaled by three, and the two inverters share one p/n ratio apart from the final trim.

## Failure

The first version gave 48.2% to 49.3% output duty at 7 GHz for a 50% input at tt, ss and ff. Its merge gate (2 p fins against two four-fin n devices in series) rose about 1.8 ps slower than it fell, while the ring gate skewed much less. The two did not cancel, and the error grew at ss, where the p devices are weakest (p/n current ratio 0.83 at ss, 0.89 at tt and 0.95 at ff).

## Fix

The merge gate was given the same stack ratio and a similar fanout as the ring gate, and the output inverter p/n ratio was trimmed to 42/39 fins. The output duty now stays within 49.4% to 50.6% at every corner, at 4 GHz and 7 GHz, for ring node edges from 10 ps to 59 ps.

Three p fins more or less in the output inverter move the duty by about 0.4% at 7 GHz, so the ratio should not be changed without repeating the corner runs.
