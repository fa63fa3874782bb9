# Maximum time step of the closed-loop run

## Check

The loop run uses trap integration with a 2.8 ps maximum step, 50 steps a cycle at 7 GHz. The
step was checked once at tt by halving it to 1.4 ps, on the netlist of the 2.8 ps run and with
the same 640 ns stop, band choice and start. The check is not part of the sign-off because it
doubles the run time.

## Result

| Figure | 2.8 ps | 1.4 ps | Change |
| --- | --- | --- | --- |
| phase_drift_ps | 0.116 | 0.181 | +0.065 ps |
| static_phase_ps | 2.739 | 2.578 | -0.161 ps |
| spur_dbc | -94.91 | -91.43 | +3.5 dB |
| init_freq_error_pct | -0.124 | -0.018 | +0.106% |
| power_mw | 4.632 | 4.628 | -0.004 mW |
| cpu_s | 1252.2 | 2134.3 | |

Both runs lock in band 5 at vc = 0.3376 V. Every figure stays far inside its limit at either
step. The start error falls from -0.124% to -0.018% with the step, so most of the start error of
-0.08 to -0.14% seen at the corners comes from the 2.8 ps step of the loop run, against the 1 ps
oscillator runs from which the lock vc is found. The drift moves mostly through it: the linear
loop gives 0.141 ps at a -0.124% start and 0.175 ps at -0.018%, against 0.116 ps and 0.181 ps in
the two runs. The spur, taken over the last 40 reference cycles, stays below -90 dBc at either
step.
