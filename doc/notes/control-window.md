# Control window at 125 C and low supply

## Failure

With the control window at 0.25 to 0.45 V at every supply, the headroom row was missed at ss
(0.665 V, 125 C): the pump's source at trim 7 and vc = 0.45 V read -50.5 mV, the V-I
converter's vc/R1 source in band 7 -46.5 mV, and the pump's sink at vc = 0.25 V -14.3 mV (vco
bench, schematic, clean-clone sign-off run of 7dc4055). At the passives-low crossing (ss
transistors, 0.665 V, 125 C, rscale 0.8) the pump's source read -83.8 mV.

## Cause

At 125 C the kit's Vdsat is the overdrive plus about 0.1 V: a pmos_slvt fin at 0.05 V of
overdrive already reads 0.166 V, and one at 0.1 V about 0.2 V, whatever its length. The pump's
source and sink keep 0.1 V of overdrive at ff and -40 C, so at ss and 125 C with resistors 20%
low (1.5 times ss's pump current) they run at 0.19 and 0.14 V of overdrive and need 0.265 and
0.232 V. The 4% half segments were one fin of 76 nm (source) and 160 nm (sink) at the master's
gate voltage, and their Vdsat was 20 and 45 mV above that of the main segments, so they set
both ends of the window.

## Fix

The half segments are gone. The trim is 9 + code fins of 13 at the master's current density
(69 to 123% of the reset current, 62.4 uA at code 4, 4% above the 60 uA before), and every
segment has the main segment's length. The up switch is 100 fins and the down switch 60. At the
passives-low crossing and trim 7 the source then leaves saturation at vc = 0.387 V and the sink
at 0.244 V (pump deck of the vco bench's cells, schematic).

The window is set from those two points. Its bottom is 0.25 V at every supply, and its top is
VDD - 0.285 V: 0.38 V at 0.665 V, 0.415 V at tt and 0.45 V at ff, because the source hangs from
the supply and the sink stands on ground. The slope tap was lowered from 0.586 to 0.565 VDD
(836 ohm leg, 42-fin switch) so that it stays inside the window at 0.665 V (0.373 V at ss). The
range rows, the headroom row, the pump bench, the model's fit points and lock check, the
controller's count bounds (each parameter file with the window at its own supply), the duty
bench's tuning and the logic bench's lock check take the window from measure/window.py. The
headroom row now judges the converter at both ends of the window, where the I_R2 mirror has
least room at the bottom.

With these changes the headroom row reads 60.4 mV at tt and 82.0 mV at ff (the sink at trim 7
binds) and 14.6 mV at ss (the I_R2 mirror in band 0 at the window's bottom), runs vco-CORNER of
`signoff sim signoff/adaslope.toml vco`, schematic, before the band plan of the note on the
band range against the mismatch tails. With that band plan the row reads 60.4, 15.2 and 82.0 mV
(the converter's source in band 7 at the window's top binds at ss). At the crossings of `make
crossings` it reads 68.8 mV slow and cold, 30.4 mV fast and hot at low supply and 104.7 mV with
passives high, and -34.1 mV with passives low, where the converter's copy in band 7 at the
window's top carries 1.5 times ss's current. That crossing stands in the pending list.
