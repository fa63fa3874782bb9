# Charge pump preset switch

## Design

The preset ties vc to a divider of two equal resistors (`rpresethigh`, `rpresetlow`, 250 ohm each) whose far ends are switched to the rails by `Npresethigh` and `Npresetlow`. The tap of the divider is vc itself, and the divider carries no current when preset is low.

## Failure

The divider was first planned with a switch between its tap and vc. At VDD/2 such a switch has only about 0.3 V of gate drive at the ss corner, and its on-resistance per fin was far too high for a tie of 400 ohm or less.

| device at VDD/2, ss, 125 C, 0.665 V | on-resistance per fin |
| --- | --- |
| nmos_rvt | 52 kohm |
| nmos_slvt | 14 kohm |
| pmos_slvt | 19 kohm |

## Cause

A mid-rail switch is limited by gate drive at 0.665 V. An SLVT transmission gate would need about 50 fin pairs for 150 ohm. It would also add no isolation, because the leakage into vc is set by the rail switches when they are off.

## Fix

The switches sit at the rails, where they get the full gate drive. Both use l=40n, which lowers the 125 C off-state leakage by about 2.2 times for a 1.4 times higher on-resistance. `Npresethigh` has 140 fins, which keeps its leakage under 0.1 uA at ff and 125 C, and `Npresetlow` has 95 fins to match its on-resistance.

The ratio of PMOS to NMOS on-resistance still moves with temperature, and the switches carry about a third of the divider drop. The tap therefore lands 1.7% below VDD/2 at ss (125 C) and 1.9% above it at ff (-40 C). c1 settles to within 1% of the tap in 851 ns at ss. That time is set mostly by the loop filter itself, since C1 times R alone gives 730 ns for 1% at ss.
