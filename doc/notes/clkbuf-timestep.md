# clkbuf testbench time step at ff

## Failure

Some clkbuf transients at ff and -40 C stopped with "Timestep too small", always at the start of a falling edge of the input PULSE source, and naming a source branch (`vbyp`, `vin`, `vrefp`). The run still exited 0, with the waveform cut short.

## Cause

The time step collapses at a source breakpoint and the BSIM-CMG charge model then fails the truncation error check. Moving the breakpoints by changing the step size, adding gmin or setting `xmu=0.45` did not help in every case. Rounding the source edges with a 500 ohm and 1 fF filter did not help either.

## Fix

The testbench checks that every run reached its stop time. A run that stops early is repeated with `reltol=3e-4` and then `reltol=2e-4`, which has cleared every case met so far. Results from the retried runs agree with the neighbouring corners.
