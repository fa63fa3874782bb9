# CPU time of the closed-loop run

## Failure

The loop bench must print its own CPU time, and at tt it should stay under 20 minutes. With
every block in transistors (about 340 devices) the 800 ns run at a 2.8 ps maximum step takes
286,000 time points, about 3.6 Newton iterations each, and about 5 us for each device evaluation
of the OSDI BSIM-CMG model. The whole bench used 1642 CPU seconds (27 minutes) at tt in the
sign-off run of this tree, and 2474 seconds with the first netlist of about 410 devices.

## Cause

The device evaluation takes over 90% of the run (ngspice's own accounting on a 10 ns run), so
the time scales with the device count and the iteration count. Looser Newton tolerances cut the
iterations by 10 to 16% only, and the sparse solver choice does not matter.

## Fix

Devices that set no duty cycle were merged into single multi-fin devices (the V-I converter's R1
source and copy and its I_R2 sinks, the buffer's output stage) and the spare divider on the third
ring node became a two-device gate load, which took the device count from about 410 to 340. The
20 minute target is still missed by about 37%. The next step is to lighten the static divider
(78 devices) and the PFD (42 devices).
