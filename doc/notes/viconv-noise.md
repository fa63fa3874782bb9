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

Applied so far: a 48-fin, 40 nm SLVT input pair at 200 uA, 40 nm loads, 30 mV of source
degeneration on the R1 source and its copy, and a 20 kohm, 10 pF bias filter. The budget is
still missed by about a factor of two. The next steps are source degeneration on the I_R2 sinks
with a matching degenerated reference diode, and a vn diode run in strong inversion. The jitter
row of the specification is judged by the model bench, which is not built yet, so the effect on
jitter is not yet estimated.
