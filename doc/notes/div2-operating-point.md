# div2 testbench operating point

## Failure

The transient testbench of two cascaded div2 cells stopped before the first time step at ff, both at -40 C and at 25 C. Gmin stepping and source stepping failed, and every node came back as NaN. The same deck ran at tt and ss.

## Cause

This is the operating point failure of the OSDI BSIM-CMG models that other blocks have met at low temperature. The TSPC loop makes it worse, because with the clock held at a rail the dynamic nodes (`state`, `eval`) are held by subthreshold conduction only.

## Fix

The testbench skips the operating point. Both supplies ramp from 0 V to VDD in 100 ps and the transient starts with `uic`, so every node starts at 0 V as on a real power-up. The clock starts 200 ps later. The divider toggles correctly from the first clock cycles at every corner, and measurements are taken over the last 32 input cycles only.

The cell has no reset, so its start phase is arbitrary. This does not matter in the loop, where the phase detector only sees the divided edges.
