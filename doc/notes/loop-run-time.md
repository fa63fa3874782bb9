# CPU time of the closed-loop run

## Failure

The loop bench must print its own CPU time. At tt the whole bench must stay under 20 minutes
once the block runs, the model fit and the model run (about 300 s) are added to it, so its
transistor part must come to about 900 s. With every block in transistors (about 340 devices)
the 800 ns run at a 2.8 ps maximum step takes 286,000 time points, about 3.6 Newton iterations
each, and about 5 us for each device evaluation of the OSDI BSIM-CMG model. The whole bench used
1642 to 1660 CPU seconds at tt in sign-off runs of this tree, and 2474 seconds with the first
netlist of about 410 devices.

## Cause

The device evaluation takes over 90% of the run (ngspice's own accounting on a 10 ns run), so
the time scales with the device count and the number of time points. Looser Newton tolerances
cut the iterations by 10 to 16% only, and the sparse solver choice does not matter.

The number of time points is set by the run length, and the run length by the settling of the
400 ps phase step. The type-II loop leaves a slow tail after the step, with a time constant of
about 70 ns at tt and 120 ns at ss, because the zero (R C1) is slowest at ss and the oscillator
gain is lowest there. The drift over the last 20 reference cycles of a run that stopped earlier
was read from the phase trajectories of the transistor runs at 640 ns, and checked against a
linear sampled loop (Icp R of 36.3, 34.9 and 38.3 mV, R, C1 and C2 with the corner's rscale and
cscale, Kvco at the lock point from the band choice, one pump charge a reference cycle and the
initial frequency error of the run). With the first filter (1.2 kohm, 100 pF, 3.3 pF) and ring,
the linear loop gives 0.012 ps at tt and 0.137 ps at ss at 800 ns, against 0.022 ps and 0.140 ps
in the transistor runs of the sign-off.

| stop | tt, transistor | ss, transistor | ss, linear loop | ff, linear loop |
| --- | --- | --- | --- | --- |
| 480 ns | 1.34 ps | 3.95 ps | 2.90 ps | 0.045 ps |
| 520 ns | 0.64 ps | 2.76 ps | 2.01 ps | 0.033 ps |
| 560 ns | 0.32 ps | 1.92 ps | 1.38 ps | 0.035 ps |
| 600 ns | 0.19 ps | 1.27 ps | 0.94 ps | 0.023 ps |
| 640 ns | 0.12 ps | 0.71 ps | 0.64 ps | 0.012 ps |
| 720 ns | | | 0.30 ps | 0.002 ps |

The transistor columns are the loop runs at 640 ns of this tree with the filter of half the
impedance (600 ohm, 200 pF, 6.6 pF), which lock 7 GHz in band 5 at tt and band 7 at ss. The
linear columns use the same filter and the oscillator gain of the same ring (21.7 GHz/V at ss,
27.0 GHz/V in band 3 at ff). The ff transistor run gives 0.033 ps at 640 ns.

## Fix

Four changes shorten the bench, and a fifth sets the run length from the model.

| Change | Effect |
| --- | --- |
| divm with ratioed latch keepers (see the note on divm latch keepers) | 78 to 67 devices, 331 in the loop |
| oscillator runs of 2 ns with a 0.5 ns settling time in place of 5 ns and 1 ns | band choice and search 216 s to 87 s at tt |
| start run of 5 ns in place of 10 ns (the first feedback edge comes near 3.2 ns) | 23 s to 11 s |
| stop at 640 ns in place of 800 ns | 1600 s to 1154 s for the loop run at tt |
| stop where the model, run from the same start, drifts by at most 0.5 ps over a 20-cycle window | 564 ns at tt, 672 ns at ss and 436 ns at ff |

A PFD of five devices less was tried and failed (see the note on the PFD arming latch), so the PFD
keeps 42 devices. The model runs in Icarus in under a second, and the pump, PFD and filter
benches that it is fitted from take about 4 s, so the run length is the only lever that it adds.

| Run | Stop | Whole bench (cpu_s) |
| --- | --- | --- |
| 800 ns, 342 devices, 5 ns oscillator runs | 800 ns | 1838.6 s |
| 640 ns, 331 devices, 2 ns oscillator runs | 640 ns | 1252.2 s |
| resized ring, converter and filter, stop from the model, tt | 564 ns | 1163.6 s |
| the same at ss | 672 ns | 1273.9 s |
| the same at ff | 436 ns | 946.9 s |

Every row is a `signoff sim ... loop -j 1` run of this tree on a shared machine, where the same
800 ns bench used 1660 s in a clean sign-off. The last three also print step_error_pct of 0.38%,
1.33% and 0.36%. The tt bench now comes under 20 minutes with its block runs, fit and model
included, by about 3%. A faster-settling loop (a higher zero frequency or more damping, which
moves the bandwidth and phase-margin rows) or fewer devices in the blocks outside the dividers
and PFD would widen that margin.
