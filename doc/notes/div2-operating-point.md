# div2 testbench operating point

## Failure

The transient testbench of two cascaded div2 cells stopped before the first time step at ff (-40 C and 25 C). ngspice reported that gmin stepping and source stepping both failed, and every node came back as nan. The same deck ran at tt and ss.

## Cause

The TSPC loop has no unique DC state. With the clock held at a rail, the dynamic nodes (`state`, `eval`) float, and the solver has nothing to pin them to. The ff models reach the point where the Newton iteration diverges.

## Fix

The testbench skips the operating point. Both supplies ramp from 0 V to VDD in 100 ps and the transient starts with `uic`, so every node begins at 0 V as on a real power-up. The clock starts 200 ps later. The divider settles into toggling within the first clock cycles at every corner, and measurements are taken over the last 32 input cycles only.

The cell has no reset, so its start phase is arbitrary. Nothing in the loop depends on it, because the phase detector only sees the divided edges.
