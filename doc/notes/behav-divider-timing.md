# Behavioural divider edge timing

## Design

The behavioural div2 and divm are master-slave flops built from B-source latches. Each latch node
tracks its input with a 3.3 ps time constant while open and is pulled to the nearer rail while
closed. The master is open while clk is below 5 % of the supply and the slave while clk is above
95 %. The output is not taken from the slave alone. It is the slave value blended into the master
value by the clock level between 10 % and 90 % of the supply, so q crosses mid-supply exactly when
clk does. The latches only have to settle within half a clock period.

## Failure

In the first version q was the slave node itself. With the ring held at exactly 7 GHz, the fb
period varied from cycle to cycle although the ring phase was exact to 5 fs.

| fb period | first version | blended output |
| --- | --- | --- |
| cycle 1 | 3.9984 ns | 4.000028 ns |
| cycle 2 | 4.0012 ns | 3.999969 ns |
| cycle 3 | 3.9984 ns | 4.000027 ns |

## Cause

The slave time constant is close to the 2.8 ps maximum step, so the integration error of each
latch transition depended on where the time steps fell. The three flops between the ring and fb
added up to 2.8 ps peak to peak of step-dependent timing error, more than the 2 ps drift limit.
XSPICE flops behind an adc_bridge are no better, because the bridge reports a threshold crossing
at the first analog time point after it and does not interpolate.

## Fix

The output blend described above makes every divider edge a direct function of the ring phase, and
the integration error stays in the latch nodes, where it does not reach the output. The remaining
error is the linear interpolation of the measurement, about 30 fs. The blend window is placed
inside the latch windows so that the master never moves while the blend is partly open, which
would put a glitch on q at the falling clock edge.
