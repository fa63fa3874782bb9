# Divider chain operating point at fast, hot, low supply

## Failure

At the fast, hot, low-supply crossing (ff, 0.665 V, 125 C, rscale 0.8, cscale 0.9) the model bench stopped in its divider chain bench with "Transient op failed, timestep too small", and no loop figure was printed. At code 0 dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice named clk as the node in trouble. Codes 1 to 3 solved only by source stepping. At tt, ss and ff the same deck solved every code by dynamic gmin stepping.

## Cause

This is a solver failure, not a circuit fault. The bench solved the operating point with the supply up and the clock held low. Several div2 nodes are then held by leakage alone, such as state in the first stage, whose pull-up and pull-down are both off. At ff and 125 C the leakage outweighs gmin and these nodes rest on their leakage balance. In the code 1 operating point, state of the first stage sat at 0.28 V, d2a at 0.64 V and eval of the second stage at 0.35 V (the bench's deck by hand with an op analysis at the crossing, schematic). These are not logic levels, and Newton did not reach such a point at code 0.

The circuit itself runs at the crossing. The bench's divider deck was run by hand with ngspice at the crossing, with the supply, en, nsel0 and nsel1 ramped from 0 V in 100 ps, so that the operating point is solved at 0 V (schematic). Every code divided correctly on every interval, with counts of 16, 20, 24 and 28. With the clock slowed in the same deck to one pulse every 4 ns, the state node of the first stage fell from 0.674 V to 0.648 V in 3.8 ns when high, and stayed below 0.012 V when low (schematic). The longest low clock phase in use is about 160 ps for the first stage and 320 ps for the second, at the crossing's lowest oscillator frequency of 3.11 GHz (vco bench at the crossing, schematic). The dynamic nodes therefore hold with a wide margin, and they reach mid-supply only with the clock stopped for far longer than the bench's 100 ps. No device of div2 or divm was changed.

## Fix

The divider chain bench ramps the supply, en, nsel0 and nsel1 from 0 V to VDD in the 100 ps before the first clock edge, as the PFD testbench does (see the note on the PFD without an operating point at -40 C). The operating point is then solved with every node at 0 V, without gmin or source stepping at any corner. rstb is low from time zero as before, so divm is in reset through the ramp and is released at 0.3 ns.

The ramp moves d2a and d2b before the first clock edge, and at tt d2b rose at 102.5 ps, 1.4 ps after d2a. The d2a to d2b stage had been timed from every d2a edge, so this edge lowered divider_delay_ps by 1.4 ps at tt and 2.1 ps at ss (model bench at tt and ss with the ramp alone, schematic). Every stage of the chain is now timed from its input edges after the release. On the runs before the change this moves the d2a to d2b delay by at most 0.02 ps.

## Figures

The runs are `signoff sim signoff/adaslope.toml model --corner C -j 1` at tt, ss and ff, before and after the change, and the same command with `--at vdd=0.665 --at temp=125 --at rscale=0.8 --at cscale=0.9` at ff for the crossing. All are schematic. divider_count_nsel0 to divider_count_nsel3 are 16, 20, 24 and 28 in every run.

| Run | divider_delay_ps before | after | bw_min_mhz | bw_max_mhz | pm_min_deg | rj_ps |
|---|---|---|---|---|---|---|
| model, tt | 113.99 | 113.97 | 6.548 | 12.063 | 64.09 | 2.914 |
| model, ss | 161.83 | 161.84 | 5.839 | 11.624 | 64.02 | 2.728 |
| model, ff | 82.69 | 82.67 | 7.399 | 13.904 | 61.18 | 2.765 |
| model, fast, hot, low supply | stopped | 105.21 | 7.419 | 16.459 | 61.21 | 2.726 |

The bandwidth, margin and jitter lines at tt, ss and ff are the same before and after the change. The delays before the change are those of the model parameter files.

At the crossing the bench now runs to its end. The greatest closed-loop bandwidth, 16.459 MHz in band 1 at N = 16, misses the limit of at most 14 MHz. The least count margin is 1, at N = 24 with a final count of 54 against the range check's bound of 53. Lock time is 4.274 us at every N and no cold start fails.
