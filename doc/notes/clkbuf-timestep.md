# clkbuf testbench time step at ff

## Failure

Some clkbuf transients at ff and -40 C stopped with "Timestep too small", always at the start of a falling edge of the input PULSE source and naming a source branch (`vbyp`, `vin` or `vrefp`). ngspice still exited 0, with the waveform cut short. Only the 4 GHz runs were hit.

## Cause

The time step collapses at a source breakpoint, and the BSIM-CMG charge model then keeps failing the truncation error check. The exact cause was not found. Changing the step size, adding gmin, setting `xmu=0.45`, driving `bypass` from an inverter and rounding the source edges with a 500 ohm and 1 fF filter each cleared some runs but not all.

## Fix

The testbench checks that every run reached its stop time. A run that stops early is repeated with `reltol=3e-4` and then `reltol=2e-4` in place of `reltol=1e-4`, which has cleared every case so far. The retried runs agree with the neighbouring corners to within 0.1% duty.
