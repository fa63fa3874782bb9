# Jitter budget

The random jitter at 7 GHz is an estimate from simulated sensitivities and device noise, not a
transient noise run. benches/noise.py computes it at the lock point of the searched band and
measure/noise.py holds the maths. Four sources are carried, each through the linear loop (pump
current, R, C1 and C2 of the filter, the measured Kvco/N and the PFD's half-period delay) and
integrated from 100 kHz to 100 MHz. Reference noise, the dividers and the buffer are left out.
The budget takes about 65 s of CPU at tt, nearly all of it in the kick transient (200 steps a
cycle, trap integration).

| Source | How it is found |
|---|---|
| ring | ISF of out1, sp1 and sn1 from 30 charge kicks of 0.05 fC in one transient of the oscillator with div2 and clkbuf as loads, and the channel noise of every stage-one device from .noise at 20 instants of one cycle, flicker and white apart. The three stages are taken as equal, since kicking stage two instead gives 1.727 ps against 1.726 ps (tt, first resize). |
| viconv | .noise of bias, converter and ring as load, referred to vc through equal weights on the vn and vp starving currents |
| pump | current noise into vc with both switches on, kept for the measured reset pulse of each reference cycle |
| filter | thermal noise of R at the corner's temperature |

## Budget

Every figure below is in ps rms, from the schematic, and from the noise bench of a temporary
configuration that includes the sign-off one (signoff sim, one core). The first-cut rows were run
in a copy of the tree that holds the committed circuits.

| Circuit | Corner | Band, vc | Ring | V-I converter and bias | Pump | Filter resistor | Total |
|---|---|---|---|---|---|---|---|
| first cut | tt | 3, 0.358 V | 6.58 | 5.87 | 0.23 | 1.43 | 8.93 |
| first cut | ss | 6, 0.342 V | 6.45 | 5.74 | 0.31 | 1.87 | 8.84 |
| first cut | ff | 2, 0.339 V | 6.44 | 5.57 | 0.18 | 1.17 | 8.60 |
| resized | tt | 4, 0.337 V | 1.89 | 1.82 | 0.20 | 1.05 | 2.83 |
| resized | ss | 7, 0.336 V | 1.90 | 1.83 | 0.27 | 1.33 | 2.96 |
| resized | ff | 2, 0.346 V | 1.97 | 1.74 | 0.15 | 0.82 | 2.75 |

The first-cut ring is white-noise limited in the band. Its flicker corner in excess time is near
30 kHz (tt), so its jitter falls as the square root of its current at a fixed frequency. The
converter's noise at vc was 73, 24 and 15 nV/rtHz at 100 kHz, 1 MHz and 30 MHz (tt) and is 36,
8.0 and 4.5 nV/rtHz after the resize. Of the first cut's 5.7 ps from the converter at ss, the
decade from 100 kHz gave 1.6 ps and the one from 1 MHz 4.7 ps.

## Resize attempts

Every attempt keeps the band plan, Icp R, the zero and the pole, and nine instances for every
matched device. Power is the loop bench's supply power in lock at tt.

| Attempt | Change | ss ring | ss converter | ss pump | ss filter | ss total | tt, ff total | Power |
|---|---|---|---|---|---|---|---|---|
| first cut | | 6.45 | 5.74 | 0.31 | 1.87 | 8.84 | 8.93, 8.60 | 1.06 mW |
| 1 | ring at ten times its fins and 24 fF a stage, converter and bias at four times their current, pump at 60 uA, filter at half its impedance | 1.89 | 2.40 | 0.25 | 1.21 | 3.29 | 3.13, 3.00 | 4.63 mW |
| 2 | stage capacitor 18 fF | 1.97 | 2.64 | 0.27 | 1.35 | 3.57 | not run | not run |
| 3 | converter at eight times the first cut's current, bias filter 10 kohm and 40 pF | 1.98 | 1.89 | 0.27 | 1.35 | 3.06 | 2.97, 2.82 | 7.15 mW |
| 4 | stage capacitor 20 fF | 1.90 | 1.83 | 0.27 | 1.33 | 2.96 | 2.83, 2.75 | 7.65 mW |

Attempt 1 made the bands about 13% slower, so at ss 7 GHz sat in band 7 at 0.368 V, and at
vc = 0.40 V that band's Kvco/N of 0.61 GHz/V gives a closed-loop bandwidth of 4.9 MHz in the
linear loop of the budget, below the 5 MHz limit. Attempt 2 put the bands back and raised Kvco at
the lock point, which raised every vc-referred source. Attempt 3 halved the converter's noise
power again. Attempt 4 sits between the bandwidth limits: the same linear loop gives 5.5 MHz for
band 7 at 0.40 V at ss and 13.4 MHz for band 1 at 0.30 V with N = 16 at ff, with at least 63 deg
of margin. These bandwidths are estimates from the budget's loop with the measured Kvco, and the
model bench judges the rows.

The final sizes, with the reason beside each device:

| Block | Change from the first cut |
|---|---|
| ring | starving units 4 to 40 fins, inverters 12 to 120 fins, 20 fF on each stage output, so ten times the current at about nine times the charge a node |
| viconv | R1 network an eighth, every current-carrying device eight times its fins, input pair, loads and Cc eight times, vp mirror 4 to 64 fins (a third of the vn current), bias filter 10 kohm and 40 pF |
| bias | every device four times its fins and Rb a quarter (36 uA a branch at tt, 39 uA at ss, 36 uA at ff, from an operating point of the bias alone) |
| chargepump | output mirrors 1:2, switches twice, dump divider half, for 60 uA |
| loopfilter | R 600 ohm, C1 200 pF, C2 6.6 pF |

## Checks

The vco rows of the final circuits (signoff sim, schematic):

| Corner | f_bottom_ghz | f_top_ghz | overlap_min_pct |
|---|---|---|---|
| tt | 2.43 | 12.16 | 66.7 |
| ss | 2.01 | 9.18 | 72.4 |
| ff | 2.95 | 15.80 | 65.3 |

The loop bench of the final circuits at tt (signoff sim, build/noise/loop-tt-a4, schematic) locks
in band 4 at vc = 0.337 V with a phase drift of 0.12 ps over the last 20 reference cycles, a
static phase error of 2.8 ps, a reference spur of -93 dBc and 7.65 mW in lock, in 1306 s of CPU.
Attempts 1 and 3 gave drifts of 0.116 and 0.117 ps. The band_overlap fault, refreshed to the new
switch sizes, still fails at tt (overlap -51.8%).

## In the model bench

The model bench runs the budget at the band that the controller's search chooses for 7 GHz, which
is band 3 at tt, band 7 at ss and band 1 at ff, rather than the band nearest the window centre
used above. There it gives 3.05, 2.81 and 2.91 ps (signoff sim of the model bench at each corner,
schematic, estimate), with the ring at 2.20, 1.73 and 2.16 ps and the converter at 1.85, 1.78
and 1.79 ps.
