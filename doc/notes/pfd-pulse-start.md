# PFD pulse bench start at slow and cold

## Failure

With the resized charge pump as its load, the PFD pulse bench inside the model bench stopped at
ss, 0.665 V and -40 C with resistors 20% and capacitors 10% high (`signoff sim
signoff/adaslope.toml model --corner ss --at vdd=0.665 --at temp=-40 --at rscale=1.2 --at
cscale=1.1`). In the run where fb leads, up stayed high through the whole second cycle while dn
was asserted and cleared at each fb edge, and the bench reported a pulse that never falls. The
ref-leads run and the tt, ss and ff corners were clean.

Rerunning the same deck with other pump switch sizes gave no trend. With up and down switches of
24 and 24, 32 and 32, 40 and 24, 40 and 40 or 64 and 32 fins up stuck high, and with 40, 48 or
56 and 32 fins the pulses were clean. The 24-fin case fails with the new pump mirrors although
the same switches passed with the former mirrors.

## Cause

The deck starts from the DC operating point with no initial condition, and that point has up and
dn at 0.13 V, between the rails. Which state the latches resolve into then follows small changes
of the load, and one of those states leaves up set while the reset clears only dn. The transient
cases of the PFD were not studied further.

## Fix

Not mended. The pump keeps its 64-fin up switches, because at 56 fins the preset bench's tie
sweep lost its DC operating point at tt (see the note on operating point failures with the OSDI
models). The slow and cold crossing of the model bench stands in the pending list with this
reason. A PFD bench that starts from a defined reset state, or a PFD whose outputs cannot hold
up against a completed reset, would remove the dependence on the load.
