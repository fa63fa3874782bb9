# Reset edge of the fb-domain counter in simulation

## Failure

In the first logic runs the window counts were unknown, the lock sum went unknown, and the lock
flag still rose. The fb-domain Gray counter never left its unknown start state.

## Cause

The testbench initialised rst_n to 0 in its declaration, so the reset was low from time zero with
no edge. An always_ff block with an asynchronous reset acts only on an edge in simulation, and the
fb domain had no clock edge either, because the divider is held in reset until SEARCH.

## Fix

rst_n starts unknown in the testbench and every case asserts it with an edge. The Icarus reset
test asserts reset the same way, once with the clocks running and once with both clocks
stopped, and fails on any unknown output.
