# Case selection on a string in Icarus

## Failure

The first logic testbench chose its case with a case statement on the string from +case=. Every
run, whatever its argument, went through the first case item (lock at N = 16), printed figures
that looked plausible, and then vvp reported "%cmp/u operand width mismatch" after $finish. A
run asked for N = 28 locked at 4 GHz in band 0 and passed its own checks.

## Cause

Icarus Verilog 13 compiles a case statement whose expression is a string variable into a width
comparison that does not match string operands, so the first item is taken.

## Fix

The testbench selects its case with an if chain of string equalities, which Icarus compares
correctly, and ends with a failed check for an unknown name. Each case also checks the output
frequency against N times the reference, so a wrong case choice fails.
