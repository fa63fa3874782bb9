# Real-number model

The model closes the loop of adaslope_core in SystemVerilog with real-valued vc. Each analog block has its own module, and adaslope_core_model wires them as circuits/adaslope_core.sp does. Every module uses `timescale 1s/1fs`, so delays and times in the model are in seconds.

The parameters of one corner are the package adaslope_params in params/CORNER.sv, which is compiled ahead of the model:

```
iverilog -g2012 model/params/tt.sv model/*.sv rtl/*.sv TESTBENCH.sv
```

The files in params/ are written by the model bench from the block benches at that corner, and `make params` copies them into the tree. params/crossings/ holds the same package for each corner crossing of `make crossings`, copied by `make params-crossings`. tables.py reads every one of them and writes the controller's range checks and pump trim steps by band, rtl/adaslope_tables.sv (`make tables`).

## Blocks

| Module | Behaviour |
|---|---|
| adaslope_pfd_model | up on a rising refclk, dn on a rising fb PFD_DN_SKEW later (up later when it is negative), both cleared after their measured reset delays once both are high, held clear while en is low |
| adaslope_chargepump_model | up, down and leakage currents as lines in vc about PUMP_VC, scaled by the trim fins (9 + trim0 + 2 trim1 + 4 trim2 of 13), and the preset tie as PRESET_V behind PRESET_R, or PRESET_HIGH_V behind PRESET_HIGH_R while slope is high. The result is a Norton source (current, conductance) into vc |
| adaslope_loopfilter_model | R in series with C1, C2 across, integrated exactly between changes of the pump source and at least every 100 ps |
| adaslope_oscillator_model | bias, V-I converter and ring: f = gain (vc - knee) + F_MIN above the band's knee and F_MIN below it, integrated as a phase at least every 100 ps, stopped low while en is low, with a supply current OSC_SUPPLY + OSC_SUPPLY_PER_HZ f |
| adaslope_div2_model | toggles on every rising edge |
| adaslope_divm_model | divides by 4 + nsel, first output rise on the second clock edge after rstb rises, the divider chain's delay on its output |
| adaslope_clkbuf_model | out follows refclk in bypass; otherwise it follows the ring until the corrector has run for SETTLE (20 ns) with en high, and from then on rises with the ring and falls half a ring period later |

The top takes one parameter, VC_START, which sets vc and C1 at time zero in the way an initial condition does in SPICE. The assertions stop nothing but print an error when vc leaves the rails by more than 50 mV or the oscillator stops while enabled with vc inside the control window (0.25 V and above).
