# Behavioural latch start state

## Failure

In the first divider check every latch of div2 and divm came out of the operating point at
mid-supply. The fb net then toggled with a period of about 5 ps from time zero.

## Cause

The latch keeper is regenerative and has an unstable equilibrium at half the supply. The operating
point is a valid DC solution there, and Newton found it.

## Fix

Every latch is cleared while time is zero, through a term on `time` in its B-source. In divm the
same clear also acts while rstb is low. The ring phase source is switched off in the operating
point in the same way, so the ring starts at phase zero with out1 high.

The start state is therefore fixed. The first fb edge comes at the first rising edge of d2b at
which the divm count reaches the upper half of its range, which is 1.8214 ns at N = 28 and
1.1875 ns at N = 16. The behavioural loop testbench places the first reference edge 400 ps ahead
of this edge.
