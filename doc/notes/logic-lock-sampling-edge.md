# Lock sum read at the feedback edge

## Failure

In the logic testbench at tt, N = 28, a slip of two fb cycles in TRACK left lock set. The window
counts in lock alternated between 63, 64 and 65, the running sum stood at 0 or +1 before the
slip, and it read -1 for the three windows after it, so it never reached two in magnitude.

## Cause

In lock every fb rising edge falls on a rising reference edge, within the static phase error.
The Gray count was sampled on the rising reference edge, so each window boundary could take the
coincident fb edge or miss it. That is one count of doubt at each end of the sum, which hides a
slip of two about half of the time. In silicon the same boundary is a metastable sample.

## Fix

The count is captured on the falling reference edge, half a period away from fb's edges in
lock, and then passes the two-flop synchroniser on the rising edge. Every window in lock now
counts exactly 64, and a slip of two fb cycles sets lock_lost within one window (62 cycles in the
logic bench at tt, from the model with the fitted tt parameters).
