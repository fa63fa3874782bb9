# Controller flops unknown at the model's cold start

## Failure

In the first cold start of the model around the controller, the Gray count of the feedback counter and its synchronised copy stayed unknown, and the final search count printed as x.

## Cause

The testbench declared rst_n with an initial value of 0. Icarus then sees no edge at time zero, and a flop whose asynchronous reset is written as `negedge rst_n` is never cleared. The feedback-domain flops have no clock edge while the divider is held, so nothing else clears them.

## Fix

The testbench drives rst_n low from an initial block, which is an edge from x to 0 at time zero, as a power-on reset gives.
