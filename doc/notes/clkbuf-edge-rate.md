# clkbuf edge-rate sensitivity

## Failure

With the duty centred at tt, slowing the ring node edges from 17 ps to 41 ps moved the output duty from 49.5% to 51.2% at 7 GHz, and ss at -40 C reached 51.9%. A locked ring runs at the target frequency at every corner, so its edge rate is set by the ring and not by the buffer. The duty must therefore hold over the full range of ring edges (20 to 40 ps at 7 GHz).

## Cause

The ring gate input pair was one p fin against two two-fin n devices in series. Its switching threshold sat 16 mV below mid-supply at tt and 20 mV below at ff. A low threshold is crossed early on a rising edge and late on a falling one, so the high time grows in proportion to the edge time.

## Fix

The input devices were cut to one fin each and the lower n device (gated by `bypassb`) was kept at two fins. The threshold now sits within about 10 mV of mid-supply at every corner (+0.2 mV tt, +10 mV ss, -7 mV ff), and the same edge change moves the duty by less than 0.7%.

The smaller input pair took 0.108 fF at `in`, against 0.164 fF for the div2 `clk` pin on the other two ring nodes. A single-fin n gate with source and drain on `vss` restores most of the difference (0.150 fF). A second dummy gate overshoots to 0.194 fF.
