# Time step collapse at the ff corner

## Failure

At ff (0.735 V, -40 C) the oscillator runs of the vco bench stopped part-way with "timestep too
small", with the time step at 2.5e-24 s and ngspice naming vc or the bias enable as the node in
trouble. With a 2 ps maximum step, 4 of the 16 band and vc points stopped within 4 ns. The same
points ran at tt and ss. A 1 kohm source resistance on every static control, a 3.3 pF capacitor
on vc, gear integration, a larger gmin, a tighter reltol and a five times larger compensation
capacitor in the V-I converter each left the failure in place.

## Cause

Not found. The failures move with small changes of the deck and come from the BSIM-CMG models at
-40 C, which also fail to find an operating point for nodes between two off devices at full
supply (see the notes on the PFD and the charge pump).

## Fix

The oscillator runs use a 1 ps maximum step, at which all 16 points run at ff, as the kit's
guidance for ASAP7 suggests. The closed loop runs with its 2.8 ps maximum step and did not stop
at ff in the sign-off run of this tree, so the failure is tied to the start of the stand-alone
oscillator runs more than to the step alone.
