# Ring tuning compression

## Failure

The first ring had 6-fin RVT inverters and starving devices of nine 2-fin units, with each output
loaded by 2.5 fF. Fed from a diode of equal size, its frequency rose only from 7.3 to 11.5 GHz
while the bias current went from 80 to 400 uA (tt). At ss the top was 8.3 GHz. The tuning line
bent over above about 7 GHz, so the top band could not reach the top of the window and the
band lines no longer met at one pin.

## Cause

At 0.7 V the inverter devices, not the starving devices, set the edge rate once the bias current
passes about 60 uA, because the 2 fF node wire is large against the 6-fin drive.

## Fix

The inverters are 12-fin LVT devices and the starving devices are nine 4-fin RVT units. At a
given current the frequency then barely moves with the corner (5.7 to 6.3 GHz at 50 uA, 9.8 to
10.3 GHz at 100 uA over tt, ss and ff), so the band plan is set by the V-I converter alone. The
starved range now runs from 2.51 to 12.53 GHz over the eight bands at tt (vco bench of the
sign-off run of this tree, schematic).
