# adaslope real-number model

The model is the IP as a chip team instantiates it: the module adaslope holds the controller of rtl/ and adaslope_core_model, the real-number model of the analog core. It locks from reset release with the ratio of its strap pins and no register write, and its registers, status and output clock behave as the controller and the fitted blocks do.

## Compiling

The file list model/adaslope.f names every source in the order that Icarus and Verilator read. Its paths start at `${ADASLOPE_HOME}`, the IP's root, and one define chooses the corner's parameters at compile time.

```
export ADASLOPE_HOME=/path/to/adaslope
iverilog -g2012 -DADASLOPE_SS -f $ADASLOPE_HOME/model/adaslope.f top.sv
verilator --lint-only -Wall +define+ADASLOPE_SS $ADASLOPE_HOME/model/adaslope.vlt -f $ADASLOPE_HOME/model/adaslope.f --top-module adaslope
```

The model is simulated in Icarus Verilog 13. Verilator lints it clean with the waivers of model/adaslope.vlt, but a simulation under Verilator has not been run.

| Define | Parameter file | Process, supply, temperature, rscale, cscale |
|---|---|---|
| none or ADASLOPE_TT | params/tt.sv | tt, 0.7 V, 25 C, 1.0, 1.0 |
| ADASLOPE_SS | params/ss.sv | ss, 0.665 V, 125 C, 1.2, 1.1 |
| ADASLOPE_FF | params/ff.sv | ff, 0.735 V, -40 C, 0.8, 0.9 |
| ADASLOPE_SLOW_COLD | params/crossings/slow_cold.sv | ss, 0.665 V, -40 C, 1.2, 1.1 |
| ADASLOPE_FAST_HOT | params/crossings/fast_hot.sv | ff, 0.665 V, 125 C, 0.8, 0.9 |
| ADASLOPE_PASSIVES_HIGH | params/crossings/passives_high.sv | ff, 0.735 V, -40 C, 1.2, 1.1 |
| ADASLOPE_PASSIVES_LOW | params/crossings/passives_low.sv | ss, 0.665 V, 125 C, 0.8, 0.9 |

At time zero the model prints the parameters it was compiled with, for example `adaslope model: parameters of ss (ss, 0.665 V)`. A misspelt define falls back to tt, and that line shows it. Every parameter file is the package adaslope_params, written by the model bench from the block benches at its conditions (`make params` for tt, ss and ff, `make params-crossings` for the crossings), and its first line names that generator. They must not be edited by hand, because the controller's range checks (rtl/adaslope_tables.sv, `make tables`) are generated from the same files.

The model files use `timescale 1s/1fs` and the controller `timescale 1ns/1ps`, so every delay inside the model is in seconds.

## Instance

```
adaslope #(.VC_START(0.0)) pll (
  .refclk(refclk), .rst_n(rst_n), .div_strap(2'd3),
  .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
  .clkout(clkout), .lock(lock), .vc(vc), .idd(idd)
);
```

| Port | Direction | Type | Function |
|---|---|---|---|
| refclk | input | wire | 250 MHz reference |
| rst_n | input | wire | asynchronous reset, active low, released synchronously to refclk inside |
| div_strap[1:0] | input | wire | divide ratio 16 + 4 div_strap, loaded at reset release |
| addr[3:0], wdata[7:0], we | input | wire | register port, written on the rising refclk edge while we is high |
| rdata[7:0] | output | wire | register read data of addr, combinational |
| clkout | output | wire | output clock, the reference in bypass, low in power-down |
| lock | output | wire | lock flag, also STATUS bit 0 |
| vc | output | real | control voltage in V, without supply noise or ripple below the pump's pulses |
| idd | output | real | supply current in A of the bias, V-I converter, ring, first two divider stages and output buffer |

The registers are those of the controller (CTRL at 0, DIV at 1, BAND at 2, PUMP at 3, STATUS at 4) and are listed, with their reset values, in the datasheet, section Registers. VC_START sets vc and C1 at time zero as an initial condition does in SPICE, and 0 V is the state after power-up.

## What is modelled

| Module | Behaviour |
|---|---|
| adaslope_pfd_model | up on a rising refclk, dn on a rising fb PFD_DN_SKEW later (up later when it is negative), both cleared after their measured reset delays once both are high, held clear while en is low |
| adaslope_chargepump_model | up, down and leakage currents as lines in vc about PUMP_VC, scaled by the trim fins (9 + trim0 + 2 trim1 + 4 trim2 of 13), and the preset tie as PRESET_V behind PRESET_R, or PRESET_HIGH_V behind PRESET_HIGH_R while slope is high. The result is a Norton source (current, conductance) into vc |
| adaslope_loopfilter_model | R in series with C1, C2 across, integrated exactly between changes of the pump source and at least every 100 ps |
| adaslope_oscillator_model | bias, V-I converter and ring: f = gain (vc - knee) + F_MIN above the band's knee and F_MIN below it, integrated as a phase at least every 100 ps, stopped low while en is low, with a supply current OSC_SUPPLY + OSC_SUPPLY_PER_HZ f |
| adaslope_div2_model | toggles on every rising edge |
| adaslope_divm_model | divides by 4 + nsel, first output rise on the second clock edge after rstb rises, the divider chain's delay on its output |
| adaslope_clkbuf_model | out follows refclk in bypass; otherwise it follows the ring until the corrector has run for SETTLE (20 ns) with en high, and from then on rises with the ring and falls half a ring period later |

The supply current idd is fitted to the oscillator bench's supply over every band and both ends of the control window, and is 0 while en is low. It leaves out the pump, the phase detector and the counter. In the loop bench of the sign-off run of 1bb1237 (transistors) their supply, shared with the two divider stages that idd counts, drew 0.82 mA at tt, 0.65 mA at ss and 1.07 mA at ff, against 11.3 to 11.8 mA for the whole core.

The start-up follows the controller cycle by cycle: 128 reference cycles of bias, 256 cycles of preset tie, four band counts of 98 cycles (16 to settle, 64 counting, 16 to catch a stopped count, one to start and one to act), 836 cycles of gain measurement, then the closed loop with lock after four 64-cycle windows within one count. From reset release to lock the package bench measures 7.62 to 8.27 us (1905 to 2067 reference cycles) at every parameter file and ratio, in the clean-clone CI run of 1a979c0. The STATUS bits, lock_lost, cal_fail, auto recalibration and the restart on a DIV write come from the controller itself.

The assertions stop nothing but print an error when vc leaves the rails by more than 50 mV or the oscillator stops while enabled with vc inside the control window (0.25 V and above).

## What is not modelled

- Noise of every kind: the output has no jitter, and the phase noise budget is a separate analysis.
- Mismatch. The model is the nominal circuit at its corner, so a die's band lines, oscillator gain and duty are not in it.
- The pump's current spread across dies (0.85 to 1.12 of nominal at tt for the mean current of 30 seeds), which moves each die's loop bandwidth.
- The duty corrector's settling inside SETTLE, where out simply follows the ring, and any duty error after it.
- The settling of the bias and the V-I converter after en rises. The oscillator runs on its settled lines from BIAS on, while at the ss process and -40 C the transistors still run fast through the band search and the gain measurement, so at some ratios they take the band below and a higher trim code than the model does.
- Temperature steps other than the pin bench's step from the -40 C fit to the 125 C fit, which is a separate build of the model.
- The supply: vc and every delay hold at the parameter file's VDD, and the model has no supply pins.

## Checks

`make package` compiles the package at every parameter file and runs benches/adaslope_tb.sv in Icarus: a lock from reset release at every ratio within the lock-time row's bound, with 64 N output edges in 64 reference cycles (within 2), and a target of 22.4 GHz, above the top band, that must end in cal_fail in band 7. At tt and N = 28 the same run then goes through power-down, bypass and open loop, each with its own output checks and a relock after it. No output may be unknown once reset has been asserted. The bench exits non-zero on any failed assertion. `make lint` runs Verilator with -Wall on the package at every parameter file, with the waivers and their reasons in model/adaslope.vlt. Both run in CI.
