# Hold runs of the buffer bench under mismatch

## Failure

The first runs of buffer_mismatch at tt (schematic, each unit group lumped, inputs at 40% and
60%) started each point's integrator at the trim that two short runs and the sense path's DC
transfer put at the hold point, with average at its mean. 98 of the 124 points still moved by
more than 0.1% of duty over their last nanosecond after 3 ns, and one still moved by 0.124%
after 12 ns, so the bench failed after 720 CPU-s.

## Cause

The hold point itself was right. The trims at which the 12 ns runs settled lay within about
1 mV of the predicted trim. The start was not. Three causes were found in turn.

- The operating point of a hold run rests out at the level that a static input gives, and
  average was started at its cycle mean with the input 0.1 ns from its first edge. At 7 GHz out
  is high or mid-edge at that phase of the settled cycle. The first cycle then pulled average
  tens of millivolts off, the integrator moved trim by 5 to 9 mV in the first nanosecond, and the
  loop rang for over 10 ns, since it is underdamped with a period near 10 ns.
- The output's mean against trim bends strongly at the trim's ends (at tt, seed 5 at 4 GHz and
  40% read 0.30 V of mean at 0.298 V of trim and 0.50 V at 0.233 V). A secant through a stale
  far reading stepped past the hold point and back.
- Each short run reads the trim as its mean over the run, which drifts by about 1 mV from where
  the run started, so a stop on the distance to the last reading was never met and every point
  used all its short runs.

## Fix

Every node of the signal path now starts where the nominal's 25 ns run from reset ends, a whole
number of input periods from time 0 (in, out and every clkbuf node except the integrator's own,
which the operating point solves for the seed's offsets). Trim and average start at the seed's
hold point, moved by the nominal's difference between its predicted and its settled state and by
the nominal's ripple at that phase. The hold point comes from the nearest short runs on either
side of it, or from the secant of the two newest where that falls between them, and the short
runs stop when the next trim lies within 1 mV of one already run. With inputs at 34% and 62%,
11, 15 and 35 of 124 points need a run longer than 3 ns at tt, ss and ff, every point holds
within 0.1% of duty, and the bench takes 222, 242 and 266 CPU-s (runs of `signoff sim` on this
tree, schematic).

## Unit groups as one device

The sign-off runs each set of parallel unit devices as one device at the mean of its units'
offsets, which has 20/sqrt(n) mV of sigma. The mean leaves out the shift of a group's current
that the spread of its units gives in weak inversion, where the corrector's pair runs. `make
buffer-units` runs the same seeds with every unit its own offset. At tt (schematic, runs of
this tree) the two netlists give:

| Figure | unit groups as one device | every unit | difference |
|---|---|---|---|
| least corrected duty | 47.882% | 47.626% | -0.256% |
| greatest corrected duty | 53.172% | 53.167% | -0.005% |
| each of the 120 points, unit less lumped | | | mean -0.041%, sigma 0.203%, largest 0.508% (seed 27, 4 GHz, 34%) |
| points that needed a run longer than 3 ns | 11 | 11 | |
| CPU time | 223 s | 915 s | |

The lumped netlist therefore reads a point within about half a point of duty, which is under a
fifth of the 2.6-point margin of the least duty to the specification's 45%. The sign-off keeps
the lumped netlist, because the unit netlist would take about 46 CPU-minutes over the three
corners.

These figures are of clkbuf before the rework in the note on clkbuf when slow and cold. With it,
`make buffer-units` at tt reads 47.754 to 53.129% (760 CPU-s) against 47.99 to 53.12% lumped, a
least duty 0.24 points lower.

## Against the whole oscillator

`make duty-settled` runs the duty bench with every seed's corrector settled inside the whole
oscillator, in which each seed's ring drives clkbuf at its own duty (41.12 to 57.32%, 44.08 to
56.14% and 37.80 to 58.84% at tt, ss and ff). The seeds draw the same offsets for clkbuf's
devices as buffer_mismatch, since each device's draw depends only on the seed and its name.
Runs of this tree, schematic:

| Corner | whole oscillator, settled | buffer_mismatch | sigma, whole oscillator | sigma, buffer_mismatch |
|---|---|---|---|---|
| tt | 47.91 to 52.82% | 47.88 to 53.17% | 1.06 and 1.07% | 1.03 to 1.09% |
| ss | 47.62 to 52.93% | 47.32 to 53.66% | 0.86 and 1.28% | 1.04 to 1.11% |
| ff | 48.13 to 52.62% | 47.97 to 52.87% | 1.07 and 1.09% | 1.00 to 1.02% |

The whole oscillator's sigmas are those at 4 and 7 GHz, and buffer_mismatch's those of its four
cases. Both spread by the corrector's own offset, about 1% of duty, and the buffer bench under
mismatch reads wider at every corner because its inputs sit at the widened ends, where the
integrator's finite gain leaves more of the input error (0.4% at tt and 1.0% at ss between the
nominal's runs at 34% and 62%), while the ring's own duty lies well inside them. The whole
oscillator also runs every unit device with its own offset, which at tt moved a point by up to
half a point of duty against the lumped groups. The settled runs took 4935, 5596 and 6513 CPU-s
at tt, ss and ff, with the three corners running side by side and other runs sharing the machine.
