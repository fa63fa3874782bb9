# Duty bench offset check

## Design

The duty bench adds a threshold offset to every device through the BSIM-CMG instance parameter delvtrand. Its netlist rewrite turns each device line of the sign-off netlist into one with `delvtrand={dvt_cell_device}`, and each run sets those parameters by alterparam. A positive delvtrand lowers the threshold magnitude of both nmos and pmos. In a DC run of single-fin rvt devices at tt (gate at 0.35 V, drain at full swing), +20 mV moved the nmos threshold from 0.353 to 0.333 V and the pmos threshold from -0.308 to -0.288 V, and raised both drain currents.

After the search and tuning, the bench runs the nominal circuit's 4 GHz point (its searched band and tuned vc) twice in one deck, once as it is and once with +40 mV on the nmos starving unit Nns1_1 of ring stage 1 alone, both from the first ring start from which both run. It prints the duty shift between the two as offset_shift_pct and fails when the shift is not positive or, at a sign-off corner's own supply, temperature and passives, differs from the known shift below by more than 0.1%. Away from those conditions (the runs at the crossings of the corners) only the sign is known, and the bench prints offset_known_answer = 0.

## Known shift

The known shift comes from a separate run at each corner that does not use the rewrite. The bench's own offset deck of that corner was run with the cells netlist as it stands (clkbuf's units merged, as the bench runs them, and no delvtrand parameter), at the band and vc that the bench had found, from the ring start that the bench's pair took, once as it stands and once after `alter @n.xvco.xring.nns1_1[delvtrand]=0.04` (schematic, the deck's own 0.85 ns transient, duty of out over the whole cycles from the second crossing after 0.1 ns, as the bench reads every short run; see the note on the first edge of the duty bench's short runs). The runs are those of the duty bench at tt, ss and ff of this tree, with the binary-weighted band legs, the source and copy in units, the search counted at ring1 and the dividers' nodes started at the nominal's values (note on the operating points of the duty bench at ss and the dividers' start).

| corner | band | vc (V) | ring start | nominal duty (%) | with offset (%) | shift (%) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.3454 | first | 50.357 | 51.990 | 1.633 |
| ss | 2 | 0.3094 | first | 50.855 | 52.009 | 1.154 |
| ff | 0 | 0.3828 | first | 49.496 | 51.770 | 2.275 |

Before the dividers' nodes were started at the nominal's values, the pair at ff failed from the first start and ran from the second, which gave 49.820%, 52.049% and a shift of 2.229%; tt and ss gave the same figures as above. With the dividers started, both points at ff run from the first start.

## Failure: the offset against a nominal from another start

With the search counted at ring1 the 4 GHz point at ff moved to vc = 0.3828 V in band 0, where the run with the offset fails from the first ring start ("timestep too small" at en) and runs from the second. The bench then compared it with the nominal circuit's tuning run, which had run from the first start, and read 2.553% against the 2.275% of the earlier table; the two starts alone put 0.32 points between the nominal runs (49.496% from the first, 49.820% from the second, no offset), because the start's transient is still in a 0.85 ns run. The bench now runs the nominal point again beside the shifted one and takes the first start from which both run, and the known shifts above were measured the same way.

Earlier tables: on the tree before the search counted at ring1 the same runs gave 1.625, 1.148 and 2.275% (bands 0, 1 and 0), and before the bench dropped the first crossing, runs of 0.7 ns with the duty from the first crossing after 0.1 ns gave 1.645, 1.117 and 2.388% on the tree before the unit converter. On the decoded band legs (commit fee93d4) the same runs gave 1.629, 1.152 and 2.277%.

The shift is positive because a stronger pull-down in stage 1 shortens the low time of ring2. One unit of nine moves the duty this far because the starving devices work in weak inversion (see the note on the ring's duty under mismatch). The shift is about a hundred times the bench's resolution, since the duty holds to 0.01% from cycle to cycle.

The search picks the same band at tt and ss as the earlier rule of the band nearest the target at the window centre, and lands vc within 4 mV of the table. The bench now reads the duty over one whole cycle after 0.1 ns at a 2 ps step, and a separate run of the same kind at tt (the bench's own offset deck on the unmodified netlist, as above) gave a shift of 1.684% before the corrector was added, against 1.684% from the bench.

The check reads out in a run of 0.85 ns with the corrector's integrator started at its reset state, trim at VDD/2. In that time the integrator moves trim by a few millivolts, and both the nominal and the offset run include that motion, so the check still measures the uncorrected ring. With the corrector in place a run of three seeds at tt gave 1.654% (reading from the first crossing). The table above was measured with the corrector in place at all three corners.

## Tolerance

Both routes set the same parameter on the same instance, so they differ only by the time step placement and by the bench's own vc search, which lands within 1% of 4 GHz. The shift moves by about 0.19% per GHz (1.615% at 4.10 GHz and 1.128% at 6.66 GHz in a screening run at tt with the same alter), so a 1% frequency difference changes it by under 0.01%. The tolerance of 0.1% is ten times that and under a tenth of the smallest known shift. It fails an offset of the wrong sign, an offset that is lost, or one that lands on a clkbuf ring gate device (+2.25% or -2.25% at tt).
