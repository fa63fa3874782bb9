# Charge pump reference current

## Failure

With the pump's trim moved to its output segments, the model bench missed the highest
closed-loop bandwidth at ff: 14.81 MHz against at most 14 (runs model-ff of `signoff sim
signoff/adaslope.toml model`, schematic). The fitted pump current at code 4 was 64.0 and 64.6 uA
(up and down) at tt and 86.1 and 86.8 uA at ff, against the 60 uA that the band plan's loop
design takes at tt.

## Cause

The reference amplifier holds VDD/4 across the 27.6 kohm resistor, which sets 6.34 uA, not the
6.0 uA that the mirror ratios were sized for (1:4, 1:1 and 1:2.5 to 60 uA). Before the segment
trim, the pump's trim units and the source copied with different drain voltages and lost about
3%, which hid the error (61.4 and 59.6 uA at tt). The segments copy at the master's current
density at every code, so the 6% came through.

## Fix

The two reference resistors are 29.2 kohm, which sets 6.0 uA. At the lower current the half
segment of the source (one 70n fin) fell to 0.097 V of overdrive at ff, under the 0.1 V of the
pump_overdrive row, so the source's master, copy and segments are 30n long in place of 28n, and
the half segment 76n. The pump bench then gives at least 0.101 V at ff, 0.106 V at tt and
0.111 V at ss, and the model bench fits 60.8 and 61.6 uA at tt, 47.5 and 48.4 uA at ss and
81.6 and 82.4 uA at ff. The highest bandwidth at ff is 13.90 MHz and the least at ss 5.84 MHz,
with a least phase margin of 61.2 deg (runs pump-CORNER and model-CORNER, schematic).

The bandwidth at ff keeps 0.7% of margin. The spread of the bandwidth over corners and bands
comes from the oscillator gain, which the pump trim from the measured gain is to take out.
