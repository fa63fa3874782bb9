# Model bench ended on an unlocked cold start

## Failure

With the loop filter's C1 at a tenth of its value (the planted phase-margin fault), the model
bench at tt printed pm_min_deg = 15.34 but exited with an error, so no figure of the run was
judged and the fault read as a crashed bench rather than a missed phase_margin row. The cold
start at every N stopped on the model's assertion that vc stays within the rails (0.75 V at
0.44 us).

## Cause

The bench treated a cold start that did not lock, ended in cal_fail or tripped a model assertion
as a failed simulation. Those are results of the design under test, not of the simulator. The
assertion itself fires during BIAS, where the PFD runs with the divider held in reset and pumps
vc up; with C1 at a tenth vc reaches the rail within the 128 cycles, and the pump model's
currents, being lines in vc, do not fall to zero there as the transistors' do.

## Fix

A cold start that ends unlocked, in cal_fail or with a model assertion is printed as
`cold start failed: ...` with cold_start_failures, and lock_time_us is then left unprinted, so
the lock_time row fails as not measured. Only a run that fails to compile, to finish or to
print its end lines still ends the bench with an error. The pump model still does not clamp at
the rails.
