# Slip case against the lock detector's bound

## Failure

In a clean-clone run of `.ci/run` the planted fault that compares the lock detector's running
sum with three instead of two was not caught: the logic bench's slip case still saw lock_lost,
62 cycles after it swallowed two feedback pulses, with the fault applied.

## Cause

In lock the running sum stands at -1, 0 or +1, depending on where the feedback edges fall
against the window boundaries. The case always swallowed two pulses, so a sum that stood at -1
reached -3 and tripped the faulty bound of three as well as the right one. With the slope count
the lock is flagged 836 cycles later than before, the window boundaries fall elsewhere against
the feedback edges, and the sum at tt now stands at -1 after lock.

## Fix

The case reads the running sum right after a window has been added and swallows 2 + sum pulses,
so the sum lands on exactly -2, the bound. At tt it swallows one pulse and lock_lost is set 64
cycles later. With the fault applied the case fails, and the trim-table fault still fails 18
cases (logic bench run by hand on a patched copy).
