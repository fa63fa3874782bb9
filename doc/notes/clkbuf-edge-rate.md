# clkbuf edge-rate sensitivity

## Failure

With the duty centred at tt, slowing the ring node edges from 17 ps to 41 ps moved the output duty from 49.5% to 51.2% at 7 GHz, and ss at -40 C reached 51.9%. A locked ring runs at the target frequency at every corner, so its edge rate is set by the ring and not by the buffer. The duty must therefore hold over the whole range of ring edges (20 ps to 40 ps at 7 GHz).

## Cause

The ring gate input pair was one p fin against two two-fin n devices in series. Its switching threshold sat 16 mV below mid-supply at tt and 20 mV below at ff. A low threshold is crossed early on a rising edge and late on a falling one, so the high time grows in proportion to the edge time.

## Fix

The input devices were cut to one fin each, and the lower n device (gated by `bypassb`) was kept at two fins. The threshold now sits within about 10 mV of mid-supply at every corner (+0.2 mV at tt, +10 mV at ss, -7 mV at ff). Over ring edges from 17 ps to 59 ps the duty now moves by at most 1.1%, and it stays between 49.4% and 50.6%.

The smaller input pair left `in` at 0.108 fF, against 0.164 fF for the div2 `clk` pin on the other two ring nodes. A minimum inverter whose output carries only its wire load adds gate load and brings `in` to 0.216 fF at tt. A single one-fin n gate with its drain on its own wire node would give 0.149 fF, which is closer.
