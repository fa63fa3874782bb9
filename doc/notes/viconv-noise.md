# V-I converter noise

## Failure

The converter is budgeted at 5 nV/rtHz referred to vc. A .noise run of bias and converter at tt,
band 4, vc = 0.35 V (output at vn, referred to the vc source, schematic) gives 10.6 nV/rtHz
white, 21 nV/rtHz at 1 MHz and 73 nV/rtHz at 100 kHz. The first cut, with a 50 kohm, 2 pF bias
filter and a 16-fin input pair at 100 uA, gave 11.7, 35 and 76 nV/rtHz.

## Cause

Four groups of sources each come close to the whole budget on their own. Referred to vc at
31 MHz they are the follower pair and its load (about 4.6 nV/rtHz together), the nine-unit vn
diode (about 5.8 nV/rtHz, because it runs in weak inversion where its current noise is high
against its current), the R1 network (2.8 nV/rtHz) and the copy source into vn. Below 1 MHz the
bias current, through I_R2, dominates, since I_R2 times R1 is the pinned voltage itself and any
relative noise on I_R2 moves it.

## Fix

Applied first: a 48-fin, 40 nm SLVT input pair at 200 uA, 40 nm loads, 30 mV of source
degeneration on the R1 source and its copy, and a 20 kohm, 10 pF bias filter. That left the
converter at 15 nV/rtHz at 30 MHz (tt, band 3, lock point, noise bench) and 5.9 ps of jitter. The
per-device .noise contributions at ss (band 6, 10 MHz, referred to vc) were led by the nine vp
mirror nmos (6.8 nV/rtHz together) and the vp diodes (6.0), then the vn diode (5.1), the copy
source and the R1 source (4 each) and each device of the input pair (3.6).

The converter was then scaled for noise: R1 to an eighth with every current-carrying device at
eight times its fins, the input pair, loads and compensation at eight times, the vp branch at a
third of the vn current instead of a sixth, the bias at four times its current, and the bias
filter at 10 kohm and 40 pF. The noise at vc is now 36, 8.0 and 4.5 nV/rtHz at 100 kHz, 1 MHz
and 30 MHz (tt, band 4, lock point, noise bench) and 38, 7.2 and 4.4 nV/rtHz at ss (band 7),
which gives 1.7 to 1.8 ps of jitter at the three corners (see the note on the jitter budget).
The white noise now meets the 5 nV/rtHz budget. Below 1 MHz the bias devices and Rf still lead.
