# Trim range under doubled ring loads

## Failure

In the wire-load study the least trimmed gain ratio at 7 GHz is missed at ss with the ring, V-I
and first divider loads doubled (0.844 against at least 0.85, runs duty-named-ss and
duty-all-ss), and it sits exactly at the limit at tt (0.850, duty-named-tt and duty-all-tt). With
the nominal wire loads it is 0.902 at tt and 0.942 at ss.

## Cause

The doubled ring wire lowers every band by about 5%, and the slope count with it. The trim steps
of the controller's tables (63, 57, 52, 48, 44, 41 and 38 counts) were fitted to the parameter
files of the nominal wires. At 7 GHz the nominal's slope count falls from 40.23 to 38.26 at tt,
and at ss the nominal moves from band 4 to band 5 with a count of 38.95 against 39.91, so at
both corners the nominal takes code 7, the last one. A seed whose gain is lower than the
nominal's then reads the same code and keeps the same pump, and its loop gain falls by its own
Kvco ratio.

## Fix

Not made. The rows are met with the nominal wire loads, and the wire-load study is outside the
sign-off. A fix needs room above code 7 for a chip whose ring wires are twice the estimate, either
a larger pump step per code so that the same three bits span more gain, or trim steps fitted to
parameter files written with the ring loads doubled, which would give up range at the fast end.
Either changes the pump or the tables and must be judged against the pump's headroom rows and
the trimmed ratio at both wire loads.
