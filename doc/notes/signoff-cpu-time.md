# CPU time of the sign-off after the duty-cycle corrector

## Failure

The clean-clone CI run of 541c96c took 213.8 CPU-minutes against at most 150. The loop bench
alone took 1754, 1921 and 1407 CPU-s at tt, ss and ff, the model and pin benches about 450 s a
corner each, and every oscillator point of the vco, model, loop and pin benches about 12 s.

## Cause

The OSDI BSIM-CMG evaluation takes over 90% of every run (see the note on the CPU time of the
closed-loop run), so a run's time follows the number of device instances and of time points.
The corrector's integrator adds 100 unit devices to clkbuf, which then holds 146 of the 441
devices of the loop deck, and the ring, the vn and vp diodes and the buffer's first inverter add
144 more units. Each unit is one instance, because the specification's mismatch is one offset an
instance, but in a bench without offsets a set of parallel units is one device.

## Fix

Three changes, none of them to a circuit:

| Change | Effect at tt |
| --- | --- |
| benches without offsets run the netlist with each set of parallel units (same cell, model, terminals and parameters) written as its first unit with the summed nfin; the duty bench keeps every unit | 449 to 265 devices in the oscillator deck, loop run 1314 to 762 CPU-s |
| oscillator points at a 1.5 ps step in place of 1 ps | 16 points at ff in 50 CPU-s, about a quarter of before with the merged units |
| loop run from a 200 ps phase step in place of 400 ps, ending where the model drifts by at most 1 ps over the 20-cycle window in place of 0.5 ps | stop 568 to 460 ns at tt |

The merged netlist gives the same circuit. On the loop bench at tt, with the new step and stop,
the merged and unit netlists printed every figure within the last digit (phase_drift_ps 0.768
against 0.769, static_phase_ps 2.592 both, step_error_pct 2.385 both, power_mw 7.662 both), and
the oscillator points at a 2 ps step agreed within 50 ppm in frequency. In a .noise run of nine
40-fin units against one 360-fin device at the same bias the output noise agreed to five digits
from 1 kHz to 1 GHz, and in the model bench's ring snapshots each merged device's noise was
within 0.03% of its units' sum. The model bench's ring jitter moved from 2.142 to 2.016 ps at
tt all the same (total 2.976 to 2.885 ps). Since the device noise agrees, the move comes from
the ring's impulse sensitivity, which is read from small charge kicks in a transient, so the
jitter estimate carries about 6% of numerical spread from that step.

A 2 ps oscillator step was tried first. It read the bands 0.13% low at 11 GHz, and on the merged
netlist at ff the run of band 6 at 0.40 V stopped on a time step too small at 0.75 ns, while the
same run with units, or merged at 1 or 1.5 ps, completed. Every band at ff then ran at 1.5 ps.

The phase step and the stop were set from the model's trajectories of the CI run (step.edges at
tt, ss and ff, scaled): a 200 ps step with a 1 ps drift limit settles in 93, 111 and 76 cycles
against 121, 148 and 88 for 400 ps and 0.5 ps. The step error stays a fraction of the step (2.39%
at tt against 1.31% before) and the transistor drift comes out 0.77 ps at tt, against the lock
row's 2 ps.

The duty bench's short runs then grew from 1.7 to 2.4 periods of the slowest frequency that
each must read (see the note on the first edge of the duty bench's short runs), which raised its
CPU time from 606 to 727 s at tt and from 675 to 824 s at ff; it took 1064 s at ss, where the
run before the change did not finish. The CPU time of a whole clean-clone run is in CPU time of
the sign-off.
