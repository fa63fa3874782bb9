# Charge pump reference offset at 0.665 V

## Design

The pump current is set by the quarter-supply tap forced across `rreflow` by a five-transistor amplifier with a PMOS input pair. Its output drives the PMOS pass device `Npass`, and `Ncopy` hands the pass current to the trim mirror. The current therefore follows VDD over the filter resistance, and Icp times R does not move with `rscale`.

## Failure

The first version used a four-fin input pair, a 40 nm four-fin pass device and a single reference resistor. At 0.665 V and 125 C the sense node settled well above the tap, and at the ss corner the pump current fell by 9% from 125 C to -40 C.

| corner | sense error, first version | sense error, final |
| --- | --- | --- |
| tt, 25 C | +0.3% | -0.7% |
| ss, 125 C | +4.5% | -0.2% |
| ff, 125 C, 0.665 V | +5.7% | +0.8% |
| ss, -40 C | -1.0% | -1.9% |

## Cause

The pass gate sat near 0.34 V while the tail node only reached 0.42 V, so the output-side input device was out of saturation and the amplifier gain fell to about 7. The copy of the pass current was also short, because `Npass` had 0.5 V across it and `Ncopy` only about 0.3 V.

## Fix

The input pair is one fin each, which lifts the tail node by about 70 mV. `Npass` and `Ncopy` use l=60n with four fins, so the pass gate sits close to the voltage of the load diode over the corners and the low gain leaves little offset. The reference resistor is split into two equal halves with the sense tap in the middle, so the pass drain sits at VDD/2 and sees nearly the same drop as `Ncopy`.

Icp times R still rises with temperature, by 8% to 10% from -40 C to 125 C.

| process | -40 C | 25 C | 125 C |
| --- | --- | --- | --- |
| tt, 0.700 V | 35.4 mV | 36.3 mV | 38.9 mV |
| ss, 0.665 V | 32.4 mV | 33.0 mV | 34.9 mV |

About a third of it is the remaining amplifier offset. The rest is spread over the three mirror stages. In each stage the drop across the copy and the drop across its master are set by different voltages, and as the gate voltages fall with temperature every copy gains about 1% on its master. Cascodes would remove it but do not fit in 0.665 V next to the pump headroom.
