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

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed, with their reasons, in
signoff/pending.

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

circuits/adaslope_core.sp wires the blocks (adaslope_vco holds the oscillator and its loads,
adaslope_core the whole loop). Every resistor and capacitor scales with the corner parameters
rscale and cscale, and every net carries a wire capacitor scaled by the deck parameter wire.
