# div2 clock load

## Design

div2 is a nine-transistor TSPC flip-flop with its output fed back to its input, followed by one inverter that drives `q` and a second one for `qb`. Its `clk` pin hangs directly on a ring node, so its four clock gates (two n, two p) are the only load it presents there.

## Failure

The first version used two-fin devices in the latch, evaluate and output stacks. It divided 18 GHz at ss, far above need, but `clk` took 0.27 fF at tt. ring1 and ring3 each carry one div2, so this load was added to two of the three ring stages for no benefit.

## Fix

Every device in the flip-flop is a single fin. `clk` now takes 0.164 fF at tt, measured as the charge drawn over a rising half cycle at 7 GHz divided by VDD.

| corner | clk load (fF) | highest input frequency divided |
| --- | --- | --- |
| tt | 0.164 | 22 GHz |
| ss | 0.143 | 14 GHz |
| ff | 0.189 | 26 GHz or more |

At ss the limit is partly the testbench, because above 14 GHz its 4-fin driver no longer reaches the rails.
