# Operating point failures with the OSDI models

## Failure

The DC operating point of the charge pump bench failed in about 1% of cases, nearly all at -40 C (ff, and ss at -40 C). The first Newton iteration from the all-zero start returned NaN on every node. Gmin stepping and source stepping then failed as well, which suggests that the NaN stays in the state of the OSDI devices. Which case failed changed with millivolt changes of VDD or vc and with unrelated edits, so no single node in the pump could be blamed.

## Cause

The likely cause is that the OSDI BSIM-CMG devices get no gmin across their channels and apply no voltage limiting between Newton steps. At the zero start every transistor sits at zero bias, several nodes (the amplifier outputs, the `nbias` and `nreplica` pair, switched-off trim units) see only subthreshold conductance, and the first Newton step can go far enough for the model to overflow.

## Fix

The testbenches set `.options rshunt=1e9`. With it, 880 operating points (480 on a grid and 400 drawn at random, VDD within 2%) over all corners, trim codes, preset states and vc from 0.2 V to 0.5 V all converged. The shunt puts 0.35 nA on vc at mid-supply, which is below every leakage figure reported for the pump. `.options noopiter` alone was not enough (2 failures in 400).

With the up switches at 56 fins in place of 64, the preset bench's tie sweep at tt (pump steering
up, preset closed) failed again in the same way: dynamic and true gmin stepping and source
stepping all failed at the first point. The 64-fin pump passes every sweep of the preset and pump
benches at tt, ss, ff and at ss, 0.665 V and -40 C.
