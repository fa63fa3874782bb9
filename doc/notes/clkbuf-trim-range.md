# clkbuf trim range

## Failure

The corrector first trimmed one edge only. A series nmos on trim starved the fall of `mux`, and a fixed one-fin pmos in series with the merge pull-ups slowed its rise by the same amount, so that the trimmed fall could move both ways around it. With trim forced by a source at tt and a 50% input, the output duty ran from 36.9% to 63.6% at 4 GHz, but at 7 GHz the output stopped for trim at or above 0.5 V (with 1.5 fF added on `mux`, already at 0.35 V), and with a weaker head device the output stopped at 7 GHz at every trim.

## Cause

A 40% to 60% input needs 25 ps of edge shift each way at 4 GHz. When one edge carries all of it, the fixed edge must also be about 30 ps late, and a ramp that slow takes most of the 71 ps half period at 7 GHz, so `mux` no longer reaches the first inverter's threshold and pulses are lost. A series device on trim alone also left the fall stalled below 0.3 V.

## Fix

trim now starves the merge gate from both rails: a four-fin pmos_slvt on trim feeds the pull-ups, and a four-fin nmos_lvt on trim feeds the pull-down stack. A rise in trim delays the rise of `mux` and hastens its fall, so each edge carries half of the shift and neither has to be slow at the centre. With the lvt device below, the balance point sits near 0.36 V, inside the range where the integrator keeps its gain. Both ends are safe: trim too high stops `mux` low and trim too low stops it high, and in each case the average of `out` drives trim back toward the working range.
