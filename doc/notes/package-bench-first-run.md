# First run of the packaged model's bench

## Failure

In the first run of benches/adaslope_tb.sv every one of the 35 runs failed on the check for
unknown outputs, each printing rdata, clkout and lock as known values. With that mended, the 28
runs that lock failed on the STATUS read in lock, which showed cal_done without the lock bit.

## Cause

Icarus 13 reads $isunknown of a concatenation of nets as unknown even when every bit is 0 or 1,
so the check failed on every sample. The STATUS read ran in the same time step as the rising
lock edge, before the register block's combinational read data had taken the new lock value.

## Fix

Each port is passed to $isunknown alone, as the controller's reset test already does. STATUS is
read at the falling reference edge after lock rises. All 35 runs then passed, and a copy with
nsel0 and nsel1 swapped at the top failed with a non-zero exit, as it must.
