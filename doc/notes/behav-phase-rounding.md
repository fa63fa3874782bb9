# Phase error rounding in ngspice measurements

## Failure

The behavioural loop testbench first measured the reference and fb edge times separately with
`meas tran ... when` and subtracted them. Near the end of the 800 ns run the phase error came out
as 0 ps and 0.2 ps, while the same edges interpolated from the written waveform gave -0.07 ps and
0.13 ps.

## Cause

A `meas` result is stored with seven significant digits. An edge time of 797 ns is therefore known
to 0.1 ps only, which is coarser than the drift the loop is judged on.

## Fix

The testbench measures each phase error with `trig v(ref) ... targ v(fb)`, which returns the
difference itself. Both searches start half a reference period before the reference edge, so the
fb edge is found whether it is early or late. The results agree with the waveform to better than
1 fs.
