# Time step of the preset bench

## Failure

The preset bench first ran the PFD, pump and filter with ref and fb toggling at 250 MHz through PRESET and the four search windows, 2.5 us in all. The run stopped with "timestep too small" and ngspice naming ref as the node in trouble:

| corner | maximum step that stopped | where |
| --- | --- | --- |
| ss | 25 ps and longer | the first PFD reset after fb starts |
| tt | 50 ps, 200 ps | before the first edge, at the first ref edge |
| ff | 10 ps, 15 ps | the first PFD reset after fb starts |

At ss a 20 ps step ran to the end, but took 96 s of CPU. Gear integration, reltol from 3e-3 to 1e-2, a larger abstol, gmin or itl4, a smaller xmu, slower edges and a source resistance from 5 ohm to 10 kohm on ref and fb each left the failure in place.

## Cause

Not found. In a copy of the ss model card with the GIDL current turned off, used only to look for the cause, the 50 ps run at ss passed. The failure therefore comes from the BSIM-CMG models, as in the oscillator and divider runs (see the notes on the time step at the ff corner and on the divider chain bench).

## Fix

The PFD's inputs are held once its outputs reach the state that they keep. With fb held low by the divider's reset, ref sets up on the edge that enters PRESET and no later ref edge changes the outputs, so ref rises once and stays high. In SEARCH a trial band on target lands fb on a ref edge, the PFD resets, and afterwards it adds only reset pulses of matched up and down, so fb also rises once. Every edge of the run carries a PWL point every 1 ps for 300 ps after it, which holds the step short through the PFD's switching, and the step is 200 ps elsewhere.

At ss the toggling run with the 20 ps step gave a window error of 0.557% and the same vc at the end of PRESET and of every window within 0.01 mV, against 0.555% from the held inputs (signoff sim preset --corner ss, schematic). The bench then takes 11 to 15 s of CPU at each corner.
