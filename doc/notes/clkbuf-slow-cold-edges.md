# clkbuf when slow and cold: dropped edges at 7 GHz

## Failure

At the slow-cold crossing (ss transistors, 0.665 V, -40 C, resistors 20% and capacitors 10%
high) clkbuf alone, with every unit its own 20 mV offset, driven through 600 ohm with edges of
20% of the period into 20 fF and run for 40 ns from the corrector's reset state, did not pass
every edge at 7 GHz. Of 60 seeds (1 to 60, schematic, runs of a script outside the tree that
builds the buffer bench under mismatch's deck), at 34% input 3 dropped output edges in the
last 4 ns (seeds 3, 39 and 42), 3 more swung from cycle to cycle outside 45 to 55% (seeds 2,
22 and 56, down to 37.2% and up to 64.5%), and 10 more were still moving after 20 ns. At 62%
input seed 3 dropped edges and 3 more were still moving after 20 ns. The nominal passed, and
settled in 14.9 ns at 34% input.

## Cause

The merge gate is starved from both rails by the trim devices, and when slow and cold both sit
near threshold at the trim that the corrector holds. In the nominal at 7 GHz and 34% input,
trim rested at 0.317 V; mux_head fell to 0.51 V and mux_foot rose to 0.23 V while mux swung
only from 0.04 to 0.62 V, so mux slewed for most of each half period instead of switching.
Each trim device was a single four-fin device with its own 20 mV offset, and near threshold at
-40 C one offset moves its current by about a factor of two. Every seed that failed had the
head device weak (offsets of -55, -30, -41, -25, -22 and -16 mV on seeds 3, 39, 42, 2, 56 and
57), most with the foot weak as well. mux then no longer reached the first inverter's
threshold on every cycle: its mid-level wandered with trim (0.22 to 0.65 V one stretch, 0.00 to
0.40 V the next on seed 3), whole runs of output pulses were lost, the average moved, and the
integrator chased it in a slow limit cycle.

A faster merge gate needs a wider trim range. The corrected duty carries an error that grows
with trim's distance from the integrator's own balance, about 6% of duty a volt at ss, and a
stronger head device must be driven further to starve it to the same current, which raises the
top of the range at the hot corners. Lengthening the integrator's pair and load to 80 nm did
not change that slope.

## Attempts

All from runs of the same script outside the tree (nominal from reset, 30 ns, inputs of 34%
and 62%) and, where named, of `signoff sim` on a copy of the tree with the variant in place.

| Variant | Slow-cold seeds, 7 GHz, 34% | Nominal at ss, 34% to 62% (4 GHz) | Kept |
|---|---|---|---|
| as built: head 4 fins, foot 4 fins, single devices | 3 of 60 drop edges, 13 more outside 45 to 55% or unsettled at 20 ns | trim 0.262 to 0.435 V, duty 49.63 to 50.64% | no |
| head and foot each 4 single-fin units | of 7 failing seeds, 22 still moving at 26 ns and 42 at 42.9 to 55.5% | as built | no |
| the same with the merge devices in single-fin units | of 11 seeds, 3 still moving at 27.5 ns and 42 at 45.8 to 52.8% | as built | no |
| head and foot each 8 units | the 8 failing seeds run pass, settled by 12.5 ns | trim 0.232 to 0.482 V; fast-hot 47.62% at 34% | no |
| head 8 units, foot 4 | the 7 failing seeds run pass, settled by 8.4 ns | buffer bench at ss 1.147% from 50% (row at most 1) | no |
| head 6 units, foot 4 | not run | buffer bench at ss 0.982%, settling 17.0 ns | no |
| head 6, foot 4, reference at 0.4975 VDD, 1.3 pF | 16 seeds that failed or were slow, and the nominal, pass at 34% and 62% | buffer bench at ss 0.717%, but 1.013% at fast-hot | no |
| two-stage integrator (second stage on trim, Miller capacitor) | not run | not settled in 30 ns, trim kicked to 0.07 V at release | no |
| head 6 units, foot 3 units, reference at 0.4975 VDD, 1.3 pF | every seed passes every edge, but seed 7 of the buffer bench under mismatch rings (below) | trim 0.283 to 0.471 V, duty 49.66 to 50.63% | no |
| the same with 1.1 or 1.2 pF, or a tail of 2.0 or 1.8 kohm | not run | buffer bench at tt settles in 9.69 to 10.01 ns against 10.26 | no |
| the same with 200 ohm in series with the integrating capacitor, reference at 0.4976 VDD | see the fix below | buffer bench at ss 0.746%, settling 13.77 ns | built |

## Ringing

With the head and foot in units and every edge passed, `make crossings` ran the buffer bench
under mismatch at the slow-cold crossing, and it stopped on seed 7 at 7 GHz and 34% input,
whose duty still moved by 0.181% over the last nanosecond of its longest hold run (24 ns). The
seed had every edge and its duty was 51.0%; the corrector rang. The same hold run taken to
80 ns (ngspice on the bench's own deck) read the cycle duty over each 4 ns from 47.35 to 53.82%
at first, 50.57 to 51.48% at 16 to 20 ns, 50.92 to 51.06% at 32 to 36 ns and 50.98 to 51.02% at
44 to 48 ns, a ring near 250 MHz that takes about 7 ns to fall by e. That seed's trim moves
its duty steeply, so its loop gain is high, and the mean of out's 1.3 ns filter, the
integrator's mirror and the merge gate leave the loop little phase there.

A resistor in series with the integrating capacitor puts a zero in the loop. From the same
start and on the same seed, the cycle duty stayed within 50.97 to 51.07% from 8 to 10 ns with
150 ohm, within 50.97 to 51.01% from 6 to 8 ns with 250 ohm and within 51.00 to 51.01% from 4 ns
with 500 ohm. The resistor carries the integrator's ripple current, and the final duty moved
from 51.000% to 51.002, 51.003, 51.007, 51.015 and 51.033% with 150, 250, 500, 1000 and 2000 ohm.

The integrator's own gain sets how far the corrected duty moves with trim. At ss on the buffer
bench (nominal, 150 ohm), the mean of average less half read -2.93 mV at a trim of 0.308 V
(4 GHz, 40% input) and +3.36 mV at 0.463 V (4 GHz, 60%), a gain of about 25, and that 6.3 mV is
0.95% of duty, the whole spread of the four cases. out's mean also differs from its duty at the
middle level by 0.3 to 0.75% there, which the reference absorbs. With the pair and the load at 80 nm
in place of 40 nm (both, the load alone, the pair alone; ngspice on the same deck) the input
difference moved by 8.1, 6.7 and 7.1 mV over the same trims, so channel length does not set this
gain; the pair's drain nears the tail's 0.14 V at the bottom of the range and the load's drain
nears VDD at the top. The spread that this leaves is why the greatest duty of the seeds at ss
and the least at ff move the wrong way in the figures below.

## Fix

The head device is six single-fin pmos_slvt units (six fins against four), the foot device
three single-fin nmos_lvt units (three fins against four), the reference of the duty sense sits
at 0.4976 VDD (40.195k over 39.805k), the integrating capacitor is 1.3 pF in place of 1.5 pF, and
200 ohm (scaled with the resistors) in series with it puts a zero near 600 MHz. The units
average each side's offset to 8 and 12 mV, the stronger head lets mux swing within a 7 GHz half
period, the weaker foot brings the bottom of the trim range up at the fast-hot crossing where it
was lowest, the reference centres the corrected duty between ss and ff over the wider range, the
smaller capacitor wins back the settling time that the wider range costs at ss, and the zero
damps the ring. The supply current of clkbuf is 194.6 uA at tt and 175.7 uA slow and cold at
7 GHz, against 194.6 and 175.3 uA before.

With it the model bench's noise run at the fast-hot crossing, which starts the oscillator with
ring1 and ring2 held at the rails, no longer found its operating point ("Transient op failed",
at en). It now starts them at 0.1 and 0.9 VDD, as the other benches do (note on the operating
point of the oscillator at typical process and 125 C); the kicks fall after the ring has
settled, and the jitter estimates at tt, ss and ff moved from 2.766, 2.832 and 2.592 ps to
2.750, 2.815 and 2.661 ps (`signoff sim` model, schematic).

`make crossings` on the fix (schematic, build/crossings, doc/crossings.md):

| Crossing | buffer bench: largest distance from 50%, settling | buffer bench under mismatch: least and greatest duty, edges missed |
|---|---|---|
| slow, cold | 0.379%, 9.14 ns | 48.18 to 53.67%, 0 |
| fast, hot, low supply | 0.747%, 8.75 ns | 47.22 to 53.37%, 0 |
| passives high, fast transistors | 0.213%, 10.50 ns | 47.97 to 52.75%, 0 |
| passives low, slow transistors | 0.735%, 10.02 ns | 47.87 to 53.76%, 0 |

Every seed of the buffer bench under mismatch held within 0.1% of duty over the last
nanosecond of its hold run at every crossing, and the nominal settled from reset within 20 ns.

The same bench with every unit its own offset (`ADASLOPE_BUFFER_UNITS=1 signoff sim
signoff/adaslope.toml buffer_mismatch` at the slow-cold crossing, build/buffer-units-slow_cold,
schematic, 153 devices) read 47.89 to 53.54% with no edge missed and every seed held, and at
tt (`make buffer-units`) 47.75 to 53.13% against 47.99 to 53.12% with the unit groups lumped.

At tt, ss and ff, from the clean-clone CI run of afb5244 against `signoff sim` runs of the
buffer bench on 39af137 and the clean-clone CI run of ebf7951 for the buffer bench under
mismatch (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| buffer bench, largest distance from 50% | 0.276% (0.398) | 0.746% (0.743) | 0.265% (0.265) |
| buffer bench, settling | 7.84 ns (8.70) | 13.77 ns (15.27) | 6.50 ns (7.25) |
| buffer bench under mismatch, least and greatest duty | 47.99 to 53.12% (47.88 to 53.17) | 47.89 to 53.80% (47.32 to 53.66) | 47.92 to 52.75% (47.97 to 52.87) |
| buffer bench under mismatch, edges missed | 0 | 0 | 0 |

The settling is shorter at every corner and the seeds' spread narrower (5.13, 5.91 and 4.83
points against 5.29, 6.34 and 4.90), but three figures move the wrong way, each inside its
limit: the largest distance from 50% at ss by 0.003 points, the greatest duty of the seeds at
ss by 0.14 points and their least duty at ff by 0.05 points. The reference sets the centre at
every corner at once, and the integrator's gain of about 25 (above) leaves a spread with trim
that no one reference setting places inside the earlier figures at both ss and ff. The ring's
duty rows of the duty bench read as before (41.13 to 57.33%, 44.08 to 56.14% and 37.81 to
58.86%), the corrector fault (the average taken from drive) still fails the buffer bench (50%
from 50% at tt, ss and ff in that run), and the loop rows are met once the loop bench reads its start frequency at
ring1 (note on the loop bench's start frequency).
