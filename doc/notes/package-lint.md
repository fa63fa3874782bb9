# Lint of the packaged model

## Failure

The first Verilator -Wall lint of the package stopped on 41 warnings. Two were faults of the
code: the range-check module adaslope_tables had an input, count, that nothing read, and the
model's divider and oscillator widened the 2-bit nsel and the 3-bit band code implicitly.

## Cause

The table generator wrote a count port into the module, while the sequencer compares the count
with the bounds itself. The widening gave the right values in Icarus, but left the integer
arithmetic implicit.

## Fix

The count port was removed from the generator (model/tables.py) and from the sequencer's
instance, and the tables were generated again, which changed nothing else in them. The two
fault patches of the sequencer were moved up by the one line. The model takes the ratio and the
band as explicit integers. The remaining warnings come from modelling style (declaration initial
values as the state at time zero, the phase detector's three drivers, blocking assignments in
the buffer's edge process, the file names of the block models and parameter files, and the
reserved bits 6:5 of a register write) and are waived rule by rule in model/adaslope.vlt, each
with its reason. The logic bench ran on the changed controller with the same figures.
