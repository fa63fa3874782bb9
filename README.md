# adaslope

adaslope is an integer-N charge-pump PLL for the ASAP7 predictive 7 nm PDK at 0.7 V. It multiplies a
250 MHz reference by N = 16, 20, 24 or 28 to make the 4, 5, 6 or 7 GHz transmit clock of a
half-rate serial link. The IP is delivered as transistor-level SPICE blocks with their
testbenches.

The oscillator is a three-stage current-starved ring behind a pinned-point V-I converter. A
follower forces vc across R1, and a mirrored bias current I_R2 is subtracted from the R1 current.
A 3-bit band code selects R1 and the I_R2 mirror ratio together, so every band's current line
I = (vc - vc,min)/R1 + I_min passes through one pinned point below the lock window. Each band
is a scaled copy of its neighbour, and the oscillator gain over N stays close to
fref/(vc - V0) in every band.

```
 ref 250 MHz ──┬──────────────────────────────────────────────────┐
               v                                                  │ bypass
            ┌─────┐ up/dn ┌────┐  vc  ┌─────┐ vp/vn ┌──────┐ ring v
            │ PFD ├──────>│ CP ├──┬──>│ V-I ├──────>│ ring ├──┬─>[clkbuf]──> serializer clock (20 fF)
            └──┬──┘       └────┘  │   └──┬──┘       └──────┘  │
               │ fb        [loopfilter] band ^ vbn            │
               │                      [bias]─┘                │
               └──── divm (4..7) <──── div2 <──── div2 <──────┘
```

## Results

All figures are from the schematic (no layout is extracted on ASAP7). "signoff run" names the
whole sign-off of this tree, whose per-corner figures are in its report. The loop figures are at
N = 28, 7 GHz.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest band at vc = 0.25 V | at most 4.0 GHz | 2.51 GHz | 2.08 GHz | 3.03 GHz | vco bench, signoff run |
| highest band at vc = 0.45 V | at least 7.0 GHz | 12.53 GHz | 9.51 GHz | 16.14 GHz | vco bench, signoff run |
| least adjacent band overlap | at least 15% | 66.9% | 72.5% | 65.4% | vco bench, signoff run |
| phase drift, last 20 reference cycles | at most 2 ps | 0.022 ps | 0.140 ps | 0.000 ps | loop bench, signoff run |
| static phase error | at most 200 ps | 3.3 ps | 14.1 ps | 1.9 ps | loop bench, signoff run |
| reference spur | at most -32 dBc | -87.6 dBc | -62.5 dBc | -84.2 dBc | loop bench, signoff run |
| supply power in lock | at most 20 mW (tt) | 1.06 mW | 1.06 mW | 1.15 mW | loop bench, signoff run |
| initial frequency error of the loop run | under 0.5% | -0.13% | -0.13% | -0.14% | loop bench, signoff run |
| CPU time of the loop bench | 1200 s at tt | 1642 s | 1525 s | 1686 s | loop bench, signoff run |
| V-I converter noise at vc, white | 5 nV/rtHz budget | 10.6 nV/rtHz | | | .noise of bias and converter, band 4, vc = 0.35 V, run outside the tree |

The loop locks in band 3 at tt, band 6 at ss and band 2 at ff, from a 400 ps phase step. Its
CPU time at tt misses the 20 minute target (see the note on the CPU time of the closed-loop
run). The V-I converter misses its noise budget by about a factor of two (see the note on V-I
converter noise). The bandwidth, phase margin, lock time, jitter, duty cycle, model agreement,
logic and flow rows need benches that are not built yet. Every row that is not met stands, with
its reason, in the pending list of the sign-off configuration.

The plots below come from `make plots`. The tuning curves rerun the vco bench netlist of the
sign-off run at tt with five vc points a band, and the lock transient is the tt loop run of the
same sign-off.

![tuning curves](doc/tuning_curves.png)
![lock transient](doc/lock_transient.png)

## Use

Two commands cover normal use. The first runs the closed loop on transistors at the typical
corner (N = 28, 7 GHz) and prints its figures. The second runs the unit tests of the measurement
code and the whole sign-off.

```
make loop
make test
```

Both need the `signoff` command, which is not part of this repository and must be installed on
the machine, with ngspice 45 built with OSDI and KLU, the ASAP7 PDK under $PDK_ROOT, and Python 3.11
with numpy, scipy, matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run`
means signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Other targets:

| Target | Runs |
|---|---|
| `make vco` | ring and V-I converter bench at tt, every band at vc = 0.25 and 0.45 V |
| `make behav` | the behavioural closed loop at 7 GHz (a design aid, not signed off) |
| `make plots` | the tuning curves and the lock transient in doc/, from the last `make vco` and `make loop` |

## Blocks

| Cell | Ports | Function |
|---|---|---|
| pfd | ref fb en up upb dn dnb vdd vss | tri-state phase-frequency detector with a reset delay |
| chargepump | up upb dn dnb preset trim0 trim1 trim2 vc vdd vss | current-steering pump, Icp from VDD/4 across a filter-type resistor, preset tie to VDD/2 |
| loopfilter | vc vss | R in series with C1, C2 across |
| bias | en vbn vbp vdd vss | beta multiplier with start-up |
| viconv | vc band0 band1 band2 en vbn vp vn vdd vss | pinned-point V-I converter |
| ring | vp vn out1 out2 out3 vdd vss | three current-starved inverters |
| div2 | clk q qb vdd vss | TSPC divide-by-2 |
| divm | clk nsel0 nsel1 rstb out vdd vss | static divide-by-(4 + nsel) |
| clkbuf | in ref bypass out vdd vss | bypass mux and inverter chain into 20 fF |

Each cell was sized with its own testbench at tt, ss and ff before it joined the loop. Those
testbenches were run outside the tree and are not kept. The design notes give their figures,
which are all from the schematic.

circuits/adaslope_core.sp wires the blocks (adaslope_vco holds the oscillator and its loads,
adaslope_core the whole loop). Every resistor and capacitor scales with the corner parameters
rscale and cscale, and every net carries a wire capacitor scaled by the deck parameter wire.
