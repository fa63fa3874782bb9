# PFD pulse bench start at slow and cold

## Failure

With the resized charge pump as its load, the PFD pulse bench inside the model bench stopped at
ss, 0.665 V and -40 C with resistors 20% and capacitors 10% high (`signoff sim
signoff/adaslope.toml model --corner ss --at vdd=0.665 --at temp=-40 --at rscale=1.2 --at
cscale=1.1 -j 1 --out build/runs/model-slow_cold`, schematic). It reported "pulse_width: the
pulse rising at 4.747e-09 s never falls" for up in the run where fb leads. The ref-leads run and
the tt, ss and ff corners were clean.

Rerunning the same deck with other pump switch sizes gave no trend. With up and down switches of
24 and 24, 32 and 32, 40 and 24, 40 and 40 or 64 and 32 fins up stuck high, and with 40, 48 or
56 and 32 fins the pulses were clean. The 24-fin case failed with the new pump mirrors although
the same switches had passed with the former mirrors.

## Cause

The fault was in the bench. The PFD and its reset path work at this corner.

The deck held en high from the start, so the PFD never passed through its own reset. The DC
operating point put both output latches at their balance point, with `up_latch` and `dn_latch`
at 0.34 V and up and dn at 0.13 V. In the fb-leads run the up latch resolved to the set state at
0.26 ns, before any input edge, and up crossed mid-supply at 0.33 ns. The first fb edge set dn
at 0.55 ns, the reset then cleared both outputs by 0.62 ns, and the ref edge set up again at
0.75 ns. From there on the detector saw ref leading fb by 3.8 ns instead of fb leading by 200 ps,
which is the correct response of a tri-state detector to that start. In the second cycle up was
cleared at 4.62 ns, set again at 4.747 ns and held until the next fb edge at 8.5 ns, after the
end of the run. These times come from the run's own PFD deck, rerun by hand with ngspice
(schematic, slow and cold).

In the ref-leads run the same start passed unseen, because an up that is set at the start agrees
with ref leading. Which latch resolves first, and in which direction, follows small differences
of the load on up, upb, dn and dnb, so the pump switch sizes changed the outcome with no trend.

## Fix

The bench now holds en low through the operating point and releases it at 0.2 ns with a 20 ps
edge, through the same 1 kΩ source. While en is low the PFD holds rst high, which clears both
arming nodes and both output latches. At slow and cold rst fell at 0.22 ns after the release
and both arming nodes crossed mid-supply at 0.25 ns, well before the first input edge at 0.49 ns. The
PFD circuit and the pump switch sizes are unchanged.

Every figure below is a schematic result of the model bench, run as `signoff sim
signoff/adaslope.toml model --corner C -j 1 --out build/runs/model-C` for C in tt, ss and ff,
and as the command above for slow and cold. The values before the change at tt, ss and ff are
those committed in the model's parameters and in the results table of the project overview. At slow and cold the bench
stopped in the PFD step before the change, so only the ref-leads run gave a width (dn reset
58.44 ps, unchanged after).

| corner | up reset | dn reset | dn skew | bandwidth | least phase margin | jitter |
| --- | --- | --- | --- | --- | --- | --- |
| tt, before | 31.65 ps | 51.46 ps | 11.64 ps | 6.5 to 12.1 MHz | 64.1 deg | 2.91 ps |
| tt, after | 31.65 ps | 51.46 ps | 11.64 ps | 6.548 to 12.063 MHz | 64.09 deg | 2.914 ps |
| ss, before | 43.78 ps | 75.78 ps | 17.39 ps | 5.8 to 11.6 MHz | 64.0 deg | 2.73 ps |
| ss, after | 43.78 ps | 75.78 ps | 17.39 ps | 5.839 to 11.624 MHz | 64.02 deg | 2.728 ps |
| ff, before | 21.73 ps | 35.99 ps | 8.13 ps | 7.4 to 13.9 MHz | 61.2 deg | 2.77 ps |
| ff, after | 21.73 ps | 35.99 ps | 8.13 ps | 7.399 to 13.904 MHz | 61.18 deg | 2.765 ps |
| slow and cold, after | 44.83 ps | 58.44 ps | 12.26 ps | 4.710 to 8.517 MHz | 64.61 deg | 2.606 ps |

At tt, ss and ff the PFD figures agree with the committed parameters to within 0.3 fs, since the
measured second cycle does not depend on how the run began. At slow and cold the model bench now
runs to its end. It misses the least bandwidth (4.71 MHz against at least 5) and the analog area
(27226 µm² against at most 8000, missed at every corner), and meets the phase margin, the lock
time (4.274 µs) and the jitter rows.
