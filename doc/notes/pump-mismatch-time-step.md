# Time step of the pump bench under mismatch

## Failure

At the slow-cold crossing (`make crossings`, run pump_mismatch-slow_cold, schematic) the first
charge-path transient of the worst up/down seed stopped on a time step too small at node ref, at
3.1 ns, and the bench failed with no static phase or spur. The same bench ran at tt, ss and ff
and at the other three crossings.

## Cause

The run tightens vntol, abstol and chgtol so that a net charge of a few hundredths of a
femtocoulomb reads true, and it let the time step grow to 20 ps between edges. Coming out of a
long step into ref's 20 ps edge, the step control at slow and cold cut the step until it fell
under the minimum.

## Fix

The largest step is 10 ps. The slow-cold run then completes (static phase 8.53 ps, spur
-76.09 dBc), and at tt the worst seed reads 9.638 ps and -71.23 dBc against 9.661 ps and
-71.24 dBc with the 20 ps limit (runs pm-tt of `signoff sim`, schematic). A 5 ps limit also
completed at slow and cold but took three times the CPU time of each transient.
