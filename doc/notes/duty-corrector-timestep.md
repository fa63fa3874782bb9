# Time step of the duty bench's corrector runs at ff

## Failure

The settled duty run at ff (`make duty-settled`, schematic, the tree with the unit converter)
stopped with "corrector12: point 16 failed from every start and from its own operating point".
In the 12 ns corrector runs, 13 of 37 points ended on "Timestep too small ... trouble with node
en" from the first ring start and 9 of 14 from the second; one point failed from all four starts
and from its own operating point.

## Cause

The runs use a 2 ps step, where the kit notes say that ASAP7 may need 1 ps or less. Whether a
run at 2 ps completes depends on the point and the start, and at ff the long corrector runs meet
it far more often than the short runs of the search and tuning. The same deck of the failing
point, run alone at a 1 ps step, completed its 12 ns. No cause was looked for beyond the step.

## Fix

A point that fails from every ring start runs once more from the first start at 1 ps before the
bench takes its own operating point, and the bench prints how many points needed it
(fine_step_points). The settled run at ff then completed with four points at 1 ps: duty 48.13 to
52.62%, 5368 CPU-s. The 2 ps step stays for every other run, since it costs a third of the time.
