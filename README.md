# adaslope

adaslope is an integer-N charge-pump PLL for the ASAP7 predictive 7 nm PDK at 0.7 V. It
multiplies a 250 MHz reference by N = 16, 20, 24 or 28 to make the 4, 5, 6 or 7 GHz transmit
clock of a half-rate serial link. The IP is delivered as transistor-level SPICE blocks with their
testbenches, the SystemVerilog controller that starts and supervises the loop, and a real-number
SystemVerilog model of every analog block.

The oscillator is a three-stage current-starved ring behind a pinned-point V-I converter. A
follower forces vc across R1, and a mirrored bias current I_R2 is subtracted from the R1 current.
A 3-bit band code selects R1 and the I_R2 mirror ratio together, so every band's current line
I = (vc - vc,min)/R1 + I_min passes through one pinned point below the lock window. Each band
is a scaled copy of its neighbour, and the oscillator gain over N stays close to
fref/(vc - V0) in every band, so the loop bandwidth needs no calibration.

```
 ref 250 MHz ──┬──────────────────────────────────────────────────┐
               v                                                  │ bypass
            ┌─────┐ up/dn ┌────┐  vc  ┌─────┐ vp/vn ┌──────┐ ring v
            │ PFD ├──────>│ CP ├──┬──>│ V-I ├──────>│ ring ├──┬─>[clkbuf]──> serializer clock (20 fF)
            └──┬──┘       └────┘  │   └──┬──┘       └──────┘  │
               │ fb        [loopfilter] band ^ vbn            │
               │                      [bias]─┘                │
               └──── divm (4..7) <──── div2 <──── div2 <──────┘

 controller (reference clock): registers, sequencer OFF > BIAS > PRESET > SEARCH > SLOPE > CLOSE > TRACK,
 feedback edge counter, lock detector; drives en, rstb, preset, slope, band, nsel, trim and bypass
```

## Results

Figures marked schematic are from transistor netlists (no layout is extracted on ASAP7), and
figures marked model are from the real-number model fitted to the block benches at the same
corner. Each comes from a bench of this tree run with `signoff sim` at tt, ss and ff, with the
controller's range checks by band and its pump trim from the slope count; the vco, duty, model,
loop, pin, preset, pump, pump_mismatch and buffer rows are those of the clean-clone CI run of 1bb1237. The
control window is 0.25 V to VDD - 0.285 V (0.415 V at tt, 0.38 V at ss and 0.45 V at ff). The CPU time of every bench is listed in CPU time of the
sign-off. The loop figures are at N = 28, 7 GHz. Random jitter is an
estimate from the ring's simulated impulse sensitivity function and the .noise of every source,
not a transient noise run, and it leaves out the reference's own noise.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| lowest band at the window's bottom | at most 4.0 GHz | 1.82 GHz | 1.54 GHz | 2.18 GHz | vco, schematic |
| highest band at the window's top | at least 7.0 GHz | 13.27 GHz | 9.65 GHz | 18.25 GHz | vco, schematic |
| least adjacent band overlap | at least 15% | 46.1% | 39.6% | 52.0% | vco, schematic |
| output duty cycle over 30 mismatch seeds of clkbuf, corrected, inputs at 34% and 62% at 4 and 7 GHz | 45 to 55% | 47.99 to 53.12% | 47.89 to 53.80% | 47.92 to 52.75% | buffer_mismatch, schematic, each unit group as one device |
| input periods in which the corrected output does not rise exactly once, same seeds and inputs | 0 | 0 | 0 | 0 | buffer_mismatch, schematic |
| duty at the ring's output into clkbuf, nominal and 30 seeds at 4 and 7 GHz | 34 to 62% | 41.13 to 57.33% | 44.08 to 56.14% | 37.81 to 58.86% | duty, schematic |
| output duty of the whole oscillator over its 30 seeds, corrected | none (cross-check) | 47.9 to 52.8% | 47.6 to 52.9% | 48.1 to 52.6% | duty with the corrector settled (`make duty-settled`), schematic, outside CI, on the band plan before the one of the note on the band range against the mismatch tails and on clkbuf before the rework of the note on clkbuf when slow and cold, not run again |
| output duty over the same seeds at the corrector's reset trim | none | 45.1 to 67.4% | 47.4 to 69.1% | 40.9 to 65.7% | duty, schematic, clkbuf's unit groups lumped |
| seeds that no band serves | 0 | 0 | 0 | 0 | duty, schematic |
| least final count margin to its band's bounds over the seeds | at least 0 counts | 0.00 | 0.68 | 0.30 | duty, schematic, counted at ring1 |
| band 0's bound less the count at 4 GHz of a seed three sigma fast | at least 0 counts (project) | 18.11 | 39.73 | -10.68 | duty, schematic (missed at ff, pending) |
| the count at 7 GHz of a seed three sigma slow less band 7's bound | at least 0 counts (project) | 12.97 | -0.40 | 31.39 | duty, schematic (missed at ss, pending) |
| Kvco/N at lock against nominal, least and greatest | 0.75 to 1.3 | 0.772 to 1.446 | 0.757 to 1.306 | 0.754 to 1.444 | duty, schematic (greatest missed) |
| Icp Kvco/N at lock against nominal, nominal pump trimmed from the slope count | 0.85 to 1.15 | 0.902 to 1.061 | 0.942 to 1.108 | 0.928 to 1.059 | duty, schematic |
| closed-loop bandwidth of every served seed with its own pump, every trim code that it can read | 5 to 14 MHz (project) | 7.20 to 9.97 MHz | 7.12 to 9.77 MHz | 7.70 to 10.49 MHz | duty, schematic with the model's loop |
| least phase margin of the same seeds and codes | at least 55 deg (project) | 64.6 deg | 65.1 deg | 61.5 deg | duty, schematic with the model's loop |
| pump's mean current over 30 seeds against nominal, codes 0, 4 and 7 at both window ends | none (printed) | 0.846 to 1.119 | 0.859 to 1.102 | 0.834 to 1.132 | pump_mismatch, schematic |
| pump's up/down ratio over the same seeds against nominal | none (printed) | 0.781 to 1.247 | 0.812 to 1.197 | 0.757 to 1.292 | pump_mismatch, schematic |
| static phase error of PFD, pump and filter at the worst up/down seed | at most 200 ps (project) | 9.6 ps | 8.9 ps | 8.6 ps | pump_mismatch, schematic |
| reference spur of the same seed through the greatest band gain | at most -32 dBc (project) | -71.2 dBc | -60.8 dBc | -70.7 dBc | pump_mismatch, schematic |
| corrected duty, largest distance from 50% (inputs of 40% and 60% at 4 and 7 GHz) | at most 1% | 0.28% | 0.75% | 0.27% | buffer, schematic |
| corrector settling from its reset state to within 1% of duty | at most 20 ns | 7.8 ns | 13.8 ns | 6.5 ns | buffer, schematic |
| closed-loop bandwidth, every band and N that the search can end in | 5 to 14 MHz | 8.51 to 9.23 MHz | 8.14 to 8.83 MHz | 9.01 to 9.66 MHz | model |
| least phase margin | at least 55 deg | 65.0 deg | 65.6 deg | 62.7 deg | model |
| lock time from reset release, worst N | at most 10 us | 8.27 us | 8.27 us | 8.01 us | model, with the controller |
| random jitter, 100 kHz to 100 MHz (estimate) | at most 4.0 ps (stretch 3.5) | 2.73 ps | 2.81 ps | 2.66 ps | model |
| phase drift, last 20 reference cycles | at most 2 ps | 0.84 ps | 0.79 ps | 0.63 ps | loop, schematic |
| static phase error | at most 200 ps | 3.8 ps | 0.2 ps | 4.2 ps | loop, schematic |
| reference spur | at most -32 dBc | -73.9 dBc | -63.0 dBc | -81.4 dBc | loop, schematic |
| model against transistors, phase step | at most 20% | 7.50% | 12.02% | 4.71% | loop, model and schematic |
| supply power in lock | at most 20 mW at tt (stretch 14) | 7.89 mW | 7.84 mW | 8.57 mW | loop, schematic |
| least headroom of the copied devices at the window's ends | at least 0 mV | 59.4 mV | 15.2 mV | 81.9 mV | vco, schematic |
| least overdrive of the pump's copied devices, trim codes 0, 4 and 7 | at least 0.1 V | 0.107 V | 0.111 V | 0.101 V | pump, schematic |
| least drop across the source resistors of the pump amplifier's load | at least 0.1 V | 0.180 V | 0.224 V | 0.159 V | pump, schematic |
| move of vc at a fixed band and frequency, -40 to 125 C | at most 25 mV | 8.6 mV | 5.6 mV | 13.5 mV | pin, schematic |
| lock kept when the oscillator fit steps from -40 to 125 C | lock_lost never set | kept | kept | kept | pin, model |
| preset window error, vc against the tap | at most 1.0% | 0.02% | 0.15% | 0.001% | preset, schematic |
| preset tie source resistance | at most 400 ohm | 175 ohm | 238.5 ohm | 130.2 ohm | preset, schematic |
| open preset tie leakage at 125 C | at most 0.1 uA | 0.054 uA | 0.045 uA | 0.064 uA | preset, schematic |
| analog area (estimate from fins and capacitors) | stretch 8000 um2 | 27235 um2 | | | model bench |
| logic bench cases, failed of run | 0 failed, at least 6 run | 0 of 38 | | | logic, model with the controller |
| unknown outputs after reset | 0 | 0 | | | logic, Icarus |
| controller worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ps | 352.90 and 23.19 ps | | | flow, routed |
| controller router violations | 0 | 0 | | | flow, routed |
| controller core area | stretch 2000 um2 | 425.5 um2 | | | flow, routed |

The output duty rows are judged on the buffer bench under mismatch (buffer_mismatch). It drives
clkbuf alone through the buffer bench's source impedance at 34% and 62% input duty, the ends of
the ring's open duty over every corner (37.84 to 58.85%) each widened by at least 3 points, and
runs 30 seeds of offsets on clkbuf's devices. Each seed's corrector starts at the hold point that
short runs and a DC sweep of its sense path give, and a point passes only when its duty then
moves by at most 0.1% from one nanosecond to the next. The duty bench holds the ring's output of
every seed inside 34 to 62% as a project row, so a wider ring spread fails CI. The whole
oscillator with every seed's corrector settled (`make duty-settled`, 70 to 90 CPU-minutes a
corner) is a cross-check outside CI. Each unit group of clkbuf runs as one device at the mean of
its units' offsets, and at tt the unit netlist reads the least duty 0.24 points lower (47.75%,
`make buffer-units`). The note on the hold runs of the buffer bench under mismatch compares the
netlists and the two benches. The duty bench reads each seed's frequency at ring1, where the
controller's search counts it through the first divide-by-2, and checks that d2a rises once for
every two of ring1's cycles; clkbuf's output is read for duty alone. Every seed is served at tt,
ss and ff, each counted at the preset tie's own voltage, with a least margin of 0.00, 0.68 and
0.30 counts. Each seed also counts both end bands, and a seed three sigma out on that spread is
served everywhere but at 4 GHz at ff (band 0 counts 103.68 against its bound of 93) and at 7 GHz
at ss (band 7 counts 55.60 against 56): both tail rows stand on the pending list, and the note on
the band range from a decoded leg for each band shows why a band plan of three code bits cannot
meet them with the least Kvco/N row. The untrimmed Kvco/N at lock is kept as a row, and the loop
gain with the trimmed pump spreads 0.902 to 1.061 times nominal at tt, 0.942 to 1.108 at ss and
0.928 to 1.059 at ff (see the note on the pump trim under mismatch). Kvco is the secant of
two runs about 20 mV apart, each read over a cycle or two (see the note on the CPU time of the
duty bench).

The pin, preset, pin-lock, pump and headroom rows are the project's own (the pinned point over
temperature, the preset of finding 5 and the headroom of finding 16 of the design review, and the
pump's bias under the matching rules of the architecture, section Matching and duty). So are the
rows of the pump under mismatch and of every die's loop with its own pump (findings 35 and 38).
The pump's reference amplifier holds the source master's drain at 0.4825 VDD, and the amplifier's
pair and load, the masters and the output segments are units, so the pump's mean current over 30
seeds of its own offsets stays within 0.83 to 1.14 times nominal, where the former chain of single
devices spread its source current 0.19 to 2.73 (note on the charge pump's current under mismatch). The duty bench
runs each served seed's pump with its own offsets at its lock vc and at every trim code that its
slope count can read, and the model's loop with that current and the seed's Kvco keeps 7.12 to
10.49 MHz and at least 61.5 deg. The jitter splits by source as follows (ps rms, model bench,
estimate).

| Source | tt | ss | ff |
|---|---|---|---|
| ring | 1.99 | 1.93 | 1.90 |
| V-I converter and bias | 1.64 | 1.66 | 1.68 |
| filter resistor | 0.90 | 1.18 | 0.78 |
| charge pump | 0.10 | 0.14 | 0.09 |
| total | 2.73 | 2.81 | 2.66 |

The supply current of each block group in lock at 7 GHz splits as follows (mA, loop bench,
schematic, from the clean-clone CI run of 1bb1237, each group fed from its own testbench source, in band 3, 4 and 2 at tt, ss and ff).

| Group | tt | ss | ff |
|---|---|---|---|
| ring | 0.624 | 0.612 | 0.664 |
| V-I converter and bias | 9.634 | 10.345 | 9.715 |
| pump, PFD and dividers | 0.825 | 0.654 | 1.067 |
| buffer with its corrector | 0.194 | 0.185 | 0.211 |
| total | 11.277 | 11.795 | 11.656 |

Rows that are not met yet, and parts that are not built yet, stand with their reasons in the
pending list of the sign-off configuration, signoff/pending: the duty bench's rows of loop gain,
Kvco/N at lock at most 1.3 times nominal at every corner and the trimmed gain at tt and ss, and
the four corner crossings. The converter's current in lock is 9.63 mA at tt against 9.68 mA
before the band plan was widened, and 9.72 mA at ff against 9.46 mA, where 7 GHz now locks in
band 2 in place of band 1. The area row is a
stretch row and is missed, because the 200 pF integrating capacitor alone is estimated at about
20,000 um2.

The wire-load study runs the vco, buffer, buffer_mismatch, model, loop, pump and duty benches at
tt, ss and ff with the loads of the ring nodes, the V-I output and the first divider stage doubled,
and with every wire load doubled (Wire-load study, runs of `make wires` on the tree of ca367c0,
schematic and model). The ring's wire lowers every band by about 5%. One row that is met with
nominal wires is missed there. The least trimmed gain ratio at 7 GHz reads 0.844 at ss (at least
0.85), and 0.850 at tt, because the nominal's slope count then takes trim code 7 and a slower seed
has no higher code. It stands on the pending list, unmended. Every other row of these benches that is met with nominal wires stays met, and
the study lists each margin that falls by more than a tenth with its cause.

At the crossings of the corners (Corner crossings, runs of `make crossings` on the final tree,
schematic and model) the model bench meets every row, with the bandwidth at 6.85 to 10.14 MHz
and the phase margin at 60.35 deg or more, and the vco and preset benches meet their range,
overlap and preset rows. The headroom row is met except with passives low (-34.1 mV, the
converter's copy in band 7 at the window's top, and -10.1 mV on the bias's np1 in every band;
see the note on headroom at the passives-low crossing). The duty bench counts at ring1 there as
at the corners. Every seed is served fast and hot and with passives low, with both tails met.
Slow and cold and with passives high one seed is unserved (count margin -0.09 and -2.94) and
band 7's three-sigma seed counts about 6 under its bound at 7 GHz, and the least Kvco/N is 0.728
and 0.717. The loop-gain rows miss at every crossing but passives low's untrimmed ones. All four
stand in the pending list with their figures. The buffer bench and the buffer bench under
mismatch meet every row at all four: slow and cold every seed passes every edge and corrects to
48.18 to 53.67% with the nominal settled in 9.14 ns, and over the four crossings the seeds read
47.22 to 53.76% (see the note on clkbuf when slow and cold).

![tuning curves](doc/tuning_curves.png)
![lock transient](doc/lock_transient.png)
![phase noise by source](doc/phase_noise.png)

## Use

Two commands cover normal use. The first runs the closed loop on transistors at the typical
corner (N = 28, 7 GHz) and prints each stage as it starts, then its figures. The second runs the
unit tests of the measurement code, the packaged model's bench and lint, and the whole sign-off.

```
make loop
make test
```

Both need the `signoff` command, which is not part of this repository and must be installed on
the machine, with ngspice 45 built with OSDI and KLU, the ASAP7 PDK under $PDK_ROOT, Yosys and
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (for the controller's flow). On a Debian
machine that has those, two commands set up the rest:

```
apt-get install -y make iverilog verilator
python3 -m pip install numpy scipy matplotlib pytest
```

The benches have been run with Icarus Verilog 13 and Verilator 5.046 from the PATH. Debian 13's
own packages are older, Icarus 12 and Verilator 5.032: the first stops on the package bench's
forks, and the second does not know the PROCASSINIT rule that model/adaslope.vlt waives, so CI
takes a tool from Debian only when none is on the PATH. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Other targets:

| Target | Runs |
|---|---|
| `make vco` | ring and V-I converter bench at tt, every band at both ends of the control window |
| `make model` | block benches, model fit, loop analysis, cold starts around the controller and the noise budget at tt |
| `make logic` | the self-checking controller bench and the reset test in Icarus |
| `make package` | the packaged model's self-checking bench in Icarus at every parameter file (part of `make test`) |
| `make lint` | Verilator -Wall on the packaged model at every parameter file, with the waivers of model/adaslope.vlt (part of `make test`) |
| `make flow` | the controller's OpenROAD flow on asap7, synthesis to routing, timed at the slow and fast Liberty corners |
| `make params` | the model's parameter files model/params/{tt,ss,ff}.sv, from the model bench at each corner |
| `make params-crossings` | the parameter files model/params/crossings/CROSSING.sv from the model runs of `make crossings`, then `make tables` |
| `make tables` | the controller's range checks and trim steps by band, rtl/adaslope_tables.sv, from every parameter file |
| `make behav` | the behavioural closed loop at 7 GHz (a design aid, not signed off) |
| `make plots` | the plots in doc/: phase noise by source and tuning curves from model and vco bench runs at every corner, and the lock transient from the last `make loop` |
| `make wires` | the wire-load study in doc/wire_loads.md: the vco, buffer, buffer_mismatch, model, loop, pump and duty benches at every corner with nominal wire loads, with the ring, V-I output and first divider loads doubled (`--at wire_ring=2 --at wire_vi=2 --at wire_tspc=2`), and with every wire load doubled (`--at wire=2`); `JOBS=N` runs N at a time |
| `make crossings` | the shortest bench of each block once at each corner crossing, in doc/crossings.md (`JOBS=N` as above) |
| `make duty-settled` | the duty bench at tt, ss and ff with every seed's corrector settled, about 70 to 90 CPU-minutes a corner, in build/duty-settled/ (`JOBS=N` as above) |
| `make duty-units` | the duty bench at tt with clkbuf's unit devices each at its own offset, for comparison with the sign-off's lumped clkbuf, in build/duty-units/ |
| `make buffer-units` | the buffer bench under mismatch at tt with every unit device its own offset, for comparison with the sign-off's lumped unit groups, in build/buffer-units/ |

## Benches

Every bench is a command bench of the sign-off configuration and runs at tt, ss and ff unless
it says otherwise.

| Bench | Blocks | Figures |
|---|---|---|
| vco | bias, viconv, ring, div2, clkbuf, chargepump | every band at both ends of the control window, V0 of each band, and the least headroom of the copied devices at both ends and of the pump's source and sink (operating points) |
| duty | bias, viconv, ring, div2, clkbuf, chargepump | 30 seeds of delvtrand (20 mV sigma on every device, the frequency read at ring1 with d2a checked, clkbuf's unit groups each one device at the mean of its units' offsets outside `make duty-settled`), each in the band that the sequencer's search picks at the preset tap and tuned inside the window to 4 and 7 GHz: seeds unserved, least count margin, the tail margins of both end bands, Kvco/N at lock against nominal, the same with the nominal pump at the trim of the seed's slope count, each seed's closed-loop bandwidth and phase margin in the model's loop with its own pump (its own offsets, at its lock vc and at every trim code that its slope count can read), open duty at the corrector's reset trim, the duty at the ring's output into clkbuf, and with `make duty-settled` the corrected output duty and the corrector's end drift and settling from reset for the nominal circuit and the worst seed, and a hand-set offset against its known shift |
| buffer | clkbuf | corrected output duty and settling time from the corrector's reset state, input at 40% and 60% duty and 4 and 7 GHz through 600 ohm with edges of 20% of the period, out into 20 fF |
| buffer_mismatch | clkbuf | the buffer bench's drive and load at 34% and 62% input duty and 4 and 7 GHz, 30 seeds of delvtrand on clkbuf's devices (each unit group as one device at the mean of its units' offsets): least and greatest corrected duty, each point's corrector started at its hold point and held within 0.1% of duty, and the input periods of each point's last hold run and of the nominal's run from reset in which the output does not rise exactly once |
| pin | every block | move of vc at a fixed band and frequency from -40 to 125 C, and the model calibrated with the -40 C oscillator fit and stepped to the 125 C fit |
| pump | chargepump | overdrive and Vds - Vdsat of every copied device, the source, the sink and their switches at trim codes 0, 4 and 7 and vc at both ends of the control window, the drop across the reference amplifier's load resistors, supply current at code 4 |
| pump_mismatch | pfd, chargepump, loopfilter | 30 seeds of delvtrand on the pump's devices at trim codes 0, 4 and 7 and both ends of the control window (operating points): least and greatest source and sink current and up/down ratio against nominal; for the seed of the greatest up/down mismatch, the static phase error and the reference spur from a transient of PFD, pump and filter transistors with that seed's offsets |
| preset | pfd, chargepump, loopfilter | vc and C1 through PRESET and the four search windows from vc = 0, tie resistance, open-tie leakage at 125 C |
| model | every block | block benches, model fit, loop analysis, cold starts around the controller, noise budget, area |
| loop | every block | the closed loop on transistors at 7 GHz in the band that the controller's search picks on the corner's model lines, at the trim that the band's slope count gives, the model against it, and the supply current of each block group in lock |
| logic | none, no corners | the self-checking controller bench around the model, and the reset test in Icarus |
| flow | none, no corners | the controller through the kit's stock OpenROAD flow: worst setup and hold slack over the slow and fast Liberty corners with the 5% derate, corners timed, derate applied, router violations and core area |

## Blocks

| Cell | Ports | Function |
|---|---|---|
| pfd | ref fb en up upb dn dnb vdd vss | tri-state phase-frequency detector with a reset delay |
| chargepump | up upb dn dnb preset slope trim0 trim1 trim2 vc vdd vss | current-steering pump, Icp from 0.4825 VDD held across a filter-type resistor by the source master itself, preset tie to VDD/2, raised to 0.565 VDD by slope |
| loopfilter | vc vss | R in series with C1, C2 across |
| bias | en vbn vbp vdd vss | beta multiplier with start-up |
| viconv | vc band0 band1 band2 en vbn vp vn vdd vss | pinned-point V-I converter |
| ring | vp vn out1 out2 out3 vdd vss | three current-starved inverters |
| div2 | clk q qb vdd vss | TSPC divide-by-2 |
| divm | clk nsel0 nsel1 rstb out vdd vss | static divide-by-(4 + nsel) |
| clkbuf | in ref bypass en out vdd vss | bypass mux and inverter chain into 20 fF, with a duty-cycle corrector that averages out, integrates its difference from VDD/2 on trim and starves the merge gate from both rails; trim is held at VDD/2 while en is low or bypass is high |

circuits/adaslope_core.sp wires the blocks (adaslope_vco holds the oscillator and its loads,
adaslope_core the whole loop). Each of the two holds one cell with a supply port for each block
group (adaslope_vco_groups and adaslope_core_groups: ring, converter and bias, pump with PFD and
dividers, and buffer) and ties those ports to vdd. The benches place the groups cells directly,
which lets the loop bench feed each group from its own source and measure its current. Every resistor and capacitor scales with the corner parameters
rscale and cscale, and every net carries a wire capacitor scaled by the deck parameter wire (and
the ring nodes, the V-I output and the first divider stage also by wire_ring, wire_vi and
wire_tspc, which the wire-load study sets).
The model bench measures every block on the sign-off netlist at each corner (oscillator in every
band at three vc points, pump currents over the window and through the preset tie, PFD reset
pulse, an AC fit of the loop filter, and the divider chain at all four codes at the corner's
highest ring frequency), and Loop design from measured blocks gives the loop designed from
those figures.

## Controller

The controller in rtl/ runs on the reference clock. Its registers are written through a
synchronous port (addr[3:0], wdata[7:0], we, rdata[7:0]).

| Addr | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable (reset 1), 1 power_down, 2 bypass, 3 open_loop, 4 auto_recal |
| 1 | DIV | 1:0 nsel (reset from div_strap) |
| 2 | BAND | 2:0 band value, 7 override |
| 3 | PUMP | 2:0 manual pump trim (reset 4), 6:4 trim in use (read only), 7 manual |
| 4 | STATUS | 0 lock, 1 lock_lost (sticky, write 1 to clear), 2 cal_done, 3 cal_fail, 6:4 band in use |

After reset release the sequencer enables the bias for 128 cycles, ties vc to VDD/2 for 256
cycles, and searches the band with the tie held: a binary search over the three band bits and a
fourth count at the chosen band, each count 64 reference cycles of feedback edges after a
16-cycle wait. The fourth count is judged against the bounds of its own band, which keep the
lock vc inside the control window (0.25 V to VDD - 0.285 V) at every corner and crossing. A count under its band's
low bound takes one more count in the band above, and a count over its high bound one in the
band below, where that band exists, and the band of that count is kept if it passes. cal_fail
is set when no band passes, and the sequencer then waits with the tie held. Otherwise the
sequencer measures the oscillator's gain and sets the pump trim from it, the tie is released
and the loop tracks, with lock flagged
after four 64-cycle windows whose accumulated count error stays within one count. An error of
two counts clears lock and sets lock_lost, and with auto_recal set the sequencer starts again
at PRESET. A write that changes nsel restarts the sequencer at PRESET with the new ratio. The
feedback edges are counted by a Gray counter in the feedback clock domain, captured on the
falling reference edge, so that the sample falls half a period away from the feedback edges in
lock.

The gain is measured with the tie held. Four 64-cycle windows are summed at the tap, the slope
output raises the tap by about 47 mV (47.5 mV at tt), and after 256 cycles for C1 to follow
through R four more windows are summed there. The difference of the two sums is the slope count
256 Kvco dV/(N fref), which gives Kvco/N whatever the band's V0, so an offset that moves the band
lines does not move the trim. The trim sets the pump to (9 + code)/13 of its reset current so
that Icp Kvco/N stays near one value, and the measurement adds 836 cycles (3.3 us) to the start.
With PUMP bit 7 set the pump runs at the code in PUMP bits 2:0 instead, as BAND bit 7 holds a
band. The bounds of each band and the slope steps of the trim are the module adaslope_tables in
rtl/adaslope_tables.sv, generated by `make tables` (model/tables.py) from the model's parameter
files of the corners and the crossings, with the rules in the generator's own text. The tree's
tables give the following bounds, and trim code c for a slope count at or below the c-th of the
steps 63, 57, 52, 48, 44, 41 and 38 (code 0 above 63).

| Band | Low bound | High bound |
|---|---|---|
| 0 | 55 | 93 |
| 1 | 55 | 92 |
| 2 | 55 | 90 |
| 3 | 56 | 88 |
| 4 | 56 | 84 |
| 5 | 56 | 83 |
| 6 | 56 | 80 |
| 7 | 56 | 79 |

## Packaged model

The module adaslope in model/adaslope.sv is the IP as a chip team instantiates it in a
simulation: the controller of rtl/ around adaslope_core_model, the real-number model of every
analog block, with the ports of the IP and the analog view of vc as a real. It locks from reset
release with the ratio of its strap pins and no register write.

| Port | Direction | Function |
|---|---|---|
| refclk | input | 250 MHz reference |
| rst_n | input | asynchronous reset, active low |
| div_strap[1:0] | input | divide ratio 16 + 4 div_strap, loaded at reset release |
| addr[3:0], wdata[7:0], we, rdata[7:0] | input, output | register port of the controller |
| clkout | output | output clock |
| lock | output | lock flag |
| vc | output real | control voltage in V |
| idd | output real | supply current in A of the oscillator, the first divider stages and the output buffer |

model/adaslope.f lists the sources in compile order from `${ADASLOPE_HOME}`, and one define
(ADASLOPE_SS, ADASLOPE_FF or one of the four crossings, tt without one) chooses the parameter
file at compile time:

```
export ADASLOPE_HOME=$PWD
iverilog -g2012 -DADASLOPE_FF -f model/adaslope.f my_testbench.sv
```

The parameter files in model/params/ are written by the model bench from the block benches at
their corner (`make params`, `make params-crossings`). `make package` runs the model's own
self-checking bench, benches/adaslope_tb.sv, at every parameter file: a lock from reset release
at every ratio within the lock-time row, with the right output frequency, a target above the top
band that must end in cal_fail, and at tt power-down, bypass and open loop, each followed by a
relock. In the clean-clone CI run of 1a979c0 every parameter file and ratio locked in 7.62 to
8.27 us (model). `make lint` runs Verilator -Wall on the package with the waivers of model/adaslope.vlt,
each with its reason. model/README.md is the integration note, with what the model does and does
not cover.

## Documents

| Document | File | Contents |
|---|---|---|
| Design review | doc/design_review.rst | the findings of the plan's reviews, their fixes and the tests that cover them |
| Loop design from measured blocks | doc/loop_design.rst | the loop designed from the measured blocks, and where the measured figures differ from the plan |
| CPU time of the sign-off | doc/cpu_time.rst | CPU time of every bench and corner in the sign-off run |
| Controller layout flow | doc/flow.rst | the controller's OpenROAD flow, its settings and constraints, and the figures of its routed logic |
| Wire-load study | doc/wire_loads.md | every margin of the vco, buffer, buffer_mismatch, model, loop, pump and duty benches with the named wire loads doubled and with every wire load doubled, and the cause of each margin that falls by more than a tenth (generated by `make wires`, causes in doc/wire_load_causes.toml) |
| Corner crossings | doc/crossings.md | the shortest bench of each block at the crossings of the corners (generated by `make crossings`) |
| Design notes | doc/notes/ | one note for each design failure met, with its cause and fix |
