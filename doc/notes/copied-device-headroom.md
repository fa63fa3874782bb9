# Headroom of the copied devices

## Failure

The headroom row of the vco bench (least Vds - Vdsat over the copied devices of the bias and the
V-I converter in every band at vc = 0.45 V, and over the pump's source at vc = 0.45 V and sink
at vc = 0.25 V at trim 7 with their switches on) first judged the ring's starving units too, and
was missed at every corner (schematic): -112.8 mV at tt, -152.4 mV at ss and -83.0 mV at ff,
each on a starving pmos unit in band 7. At the slow and cold crossing (ss, 0.665 V, -40 C,
rscale 1.2, cscale 1.1) the operating point of bands 1 to 7 was not found, so the bench stopped
there with no figure.

## Cause

A three-stage ring has one operating point, with every stage at its trip point. There the
gates of the inverter devices sit near mid-supply and the starving units see only 24 to 32 mV
across them, so the figure said nothing about the current they copy while the ring runs. Newton
also fails to find that point in most bands when slow and cold.

## Fix

The headroom decks hold the ring's supply group at 0 V. The ring's gates draw no current from vp
and vn, so the converter's operating point is the one that the running oscillator has, and the
starving units are not judged by this row. With that change the bench runs at every corner and
when slow and cold (runs build/runs/vco-CORNER of `signoff sim signoff/adaslope.toml vco`):

| Corner | Least headroom | Binds at | Converter, band 7 | Pump source | Pump sink |
|---|---|---|---|---|---|
| tt | 9.8 mV | pump source | 30.6 mV | 9.8 mV | 26.4 mV |
| ss | -87.9 mV | pump source | -46.5 mV | -87.9 mV | 12.5 mV |
| ff | 29.8 mV | pump sink | 94.1 mV | 81.3 mV | 29.8 mV |
| slow and cold | 11.1 mV | pump source | 32.0 mV | 11.1 mV | 47.4 mV |

The row is still missed at ss and stands in the pending list. At 125 C a pmos at 0.1 V of
overdrive already needs about 0.2 V of the 0.215 V between VDD and vc, so the pump's up source
at trim 7 (see the note on the pump's source headroom) and the converter's vc/R1 source (0.224 V
across it against a Vdsat of 0.271 V in band 7) leave saturation there. A rework of the
converter that splits its source by band segment kept both saturated at ss, but was not kept in
this tree (see the note on output duty under mismatch).

With the pump's trim moved to its output segments and every segment judged, the row gives
27.6 mV at tt and 56.3 mV at ff (the sink's half segment binds) and -50.5 mV at ss (the source's
half segment; the converter's band 7 source keeps -46.5 mV), runs vco-tt, vco-ss and vco-ff of
the tree with the unit converter (schematic). Slow and cold it gives 32.0 mV, on the converter's
source in band 7 (run build/crossings/vco-slow_cold of `make crossings`).

The row now judges the converter at both ends of the control window, whose top follows the
supply (see the note on the control window). With the final band plan it gives 60.4, 15.2 and
82.0 mV at tt, ss and ff, and 68.8 mV slow and cold, and -34.1 mV on the converter's copy in
band 7 at the window's top at the passives-low crossing (runs vco-CORNER and
build/crossings/vco-CROSSING).
