# adaslope datasheet

## Description

adaslope is an integer-N charge-pump PLL for the ASAP7 predictive PDK. It multiplies a 250 MHz
reference by N = 16, 20, 24 or 28 to make the 4, 5, 6 or 7 GHz transmit clock of a half-rate serial
link, at a supply of 0.7 V within 5% (0.665 to 0.735 V) and from -40 to 125 C. The loop contains a
tri-state phase-frequency detector, a current-steering charge pump, a filter of R in series with C1
and C2 across, a three-stage current-starved ring oscillator and a feedback divider of two
divide-by-2 stages and a divide-by-(4 + nsel). A controller on the reference clock brings the loop
up, chooses the oscillator band, measures the oscillator's gain and trims the pump current against
it, and flags lock.

The ring is driven by a pinned-point V-I converter, in which a follower forces vc across a resistor
R1 and a mirrored bias current I_R2 is subtracted from the R1 current. The 3-bit band code switches
R1 and the I_R2 mirror ratio together, so the current line of each band, I = (vc - vc,min)/R1 +
I_min, passes through one pinned point (vc,min, I_min) below the control window. Each band is then
nearly a scaled copy of its neighbour, and the oscillator gain over N stays near fref/(vc - V0) in
any band, where V0 is the voltage at which the band's frequency line reaches zero.

The IP is delivered in three parts.

| Part | Files | Contents |
|---|---|---|
| Analog core | circuits/ | transistor-level SPICE subcircuits of the blocks (pfd, chargepump, loopfilter, bias, viconv, ring, div2, divm, clkbuf) and the tops adaslope_core and adaslope_vco |
| Controller | rtl/ | synthesisable SystemVerilog, top module adaslope_ctrl |
| Packaged model | model/ | module adaslope, the controller around a real-number model of the analog core, with its file list and parameter files |

```
 refclk 250 MHz ──┬───────────────────────────────────────────────────────┐
                  │ ref                                                   │ ref
                  v                                                       v
               ┌─────┐ up/dn ┌────┐  vc  ┌─────┐ vp/vn ┌──────┐ ring2 ┌────────┐ out
               │ PFD ├──────>│ CP ├──┬──>│ V-I ├──────>│ ring ├──────>│ clkbuf ├────> serializer clock (20 fF)
               └─────┘       └────┘  │   └──┬──┘       └──┬───┘       └────────┘
                  ^                  │      ^ vbn         │ ring1
                  │ fb         [loopfilter] [bias]        v
                  ├───── divm (4 + nsel) <───── div2 <─── div2
                  │ fb
                  v
      adaslope_ctrl on refclk: registers, sequencer, feedback edge counter, lock detector
      drives en, rstb, preset, slope, band[2:0], nsel[1:0], trim[2:0], bypass and lock
```

The ring's first stage clocks the divider chain and its second stage drives clkbuf. clkbuf selects
the ring or, in bypass, the reference, corrects the duty cycle and drives the serializer's clock
input.

## Pins

### Analog core

The SPICE top is the subcircuit adaslope_core. It contains one instance of adaslope_core_groups,
whose ports are the same except that each block group has its own supply port, and ties the four
supply ports to vdd. adaslope_core_groups is placed directly when the groups are fed from separate
sources or their currents are measured.

| Port | Direction | Function |
|---|---|---|
| ref | input | 250 MHz reference, to the PFD and to clkbuf's bypass path |
| en | input | enable, high from BIAS on. Low turns off the bias and the V-I converter (the ring stops), holds the PFD in reset and holds clkbuf's corrector at its reset point |
| rstb | input | reset of divm, active low. fb is held low while rstb is low and first rises on the second clock edge at divm after rstb rises |
| preset | input | ties vc to the preset tap near VDD/2 and turns the pump's mirrors off |
| slope | input | raises the preset tap to about 0.565 VDD for the gain measurement, active only while preset is high |
| band0, band1, band2 | input | band code of the V-I converter, band2 the most significant bit |
| nsel0, nsel1 | input | divm ratio 4 + nsel |
| trim0, trim1, trim2 | input | pump current, (9 + code)/13 of the current at code 4 |
| bypass | input | high selects the reference at out and holds the corrector at its reset point |
| vc | analog | control voltage at the loop filter node, brought out for observation. It needs no connection outside the core |
| fb | output | feedback clock, the ring frequency over N, to the controller's fb input |
| out | output | output clock, N times the reference in lock |
| vdd | supply | supply of the four block groups |
| vss | ground | ground of all blocks |

| Supply port of adaslope_core_groups | Blocks |
|---|---|
| vdd_ring | ring |
| vdd_converter | bias and V-I converter |
| vdd_feedback | PFD, charge pump, both div2 stages and divm |
| vdd_buffer | clkbuf |

Every resistor and capacitor of the core scales with the deck parameters rscale and cscale (1 at
tt), and each net carries a wire capacitor scaled by the parameter wire, with the ring nodes, the
V-I output and the first divider stage scaled also by wire_ring, wire_vi and wire_tspc. A deck that
places the core must define these parameters, with the wire factors at 1 for nominal wire loads.

### Controller

| Port | Direction | Function |
|---|---|---|
| refclk | input | 250 MHz reference, the clock of all flops but the feedback counter |
| rst_n | input | asynchronous reset, active low, released through a two-flop synchroniser in each clock domain |
| div_strap[1:0] | input | ratio code at reset release, loaded into DIV (table below) |
| addr[3:0] | input | register address |
| wdata[7:0] | input | register write data |
| we | input | register write enable |
| rdata[7:0] | output | register read data of addr, combinational |
| fb | input | feedback clock from the core, counted by a Gray counter in the fb domain |
| en, rstb, preset, slope | output | core controls from the sequencer |
| band[2:0] | output | band code |
| nsel[1:0] | output | divm ratio code |
| trim[2:0] | output | pump trim code |
| bypass | output | reference at the output, CTRL bit 2 while power_down is low |
| lock | output | lock flag, also STATUS bit 0 |

| Strap or DIV value | N | Output clock |
|---|---|---|
| 0 | 16 | 4 GHz |
| 1 | 20 | 5 GHz |
| 2 | 24 | 6 GHz |
| 3 | 28 | 7 GHz |

Every controller output except nsel and rdata comes from a flop on refclk. The controller is timed
with 800 ps of input and output delay on refclk, inputs driven by BUFx2, outputs loaded with 4 fF,
and with fb as a 1 GHz clock asynchronous to refclk (Controller layout flow, section Settings).

### Connections

| adaslope_ctrl | adaslope_core |
|---|---|
| refclk (the chip's reference) | ref |
| en | en |
| rstb | rstb |
| preset | preset |
| slope | slope |
| band[0], band[1], band[2] | band0, band1, band2 |
| nsel[0], nsel[1] | nsel0, nsel1 |
| trim[0], trim[1], trim[2] | trim0, trim1, trim2 |
| bypass | bypass |
| fb (input) | fb (output) |

lock and the register port go to the chip, and out drives the serializer's clock input.

The transistor benches drive ref with a 0 V to VDD pulse of 4 ns period and 50% duty, with 20 ps
rise and fall times, through 50 ohm. Each static control input is driven through 1 kohm, as from a
logic output. out is loaded with 20 fF, scaled by cscale. The jitter results leave out the
reference's phase noise, which adds to them.

## Registers

The registers are written through a synchronous port. A register is written on the rising refclk
edge at which we is high, with addr and wdata sampled on the same edge. rdata is combinational from
addr and the register contents. It is valid in the same cycle, and reading has no side effect.
Addresses 5 to 15 read 0 and ignore writes. Writes to read-only bits are ignored, and unused bits
read 0.

| Addr | Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | read/write | 1 | low stops the core as power_down does, but leaves bypass available |
| 0 | CTRL | 1 | power_down | read/write | 0 | stops the core and keeps the reference off the output |
| 0 | CTRL | 2 | bypass | read/write | 0 | stops the core and puts the reference on the output |
| 0 | CTRL | 3 | open_loop | read/write | 0 | opens the loop at the preset tie |
| 0 | CTRL | 4 | auto_recal | read/write | 0 | restarts at PRESET on a loss of lock |
| 1 | DIV | 1:0 | nsel | read/write | div_strap | ratio code, N = 16 + 4 nsel. A write of a new value restarts at PRESET |
| 2 | BAND | 2:0 | override_band | read/write | 0 | band used while override is set |
| 2 | BAND | 7 | override | read/write | 0 | drives the band pins from bits 2:0 |
| 3 | PUMP | 2:0 | pump_setting | read/write | 4 | trim code used while pump_manual is set |
| 3 | PUMP | 6:4 | trim_in_use | read only | 4 | trim code at the trim pins |
| 3 | PUMP | 7 | pump_manual | read/write | 0 | drives the trim pins from bits 2:0 |
| 4 | STATUS | 0 | lock | read only | 0 | lock flag, as the lock pin |
| 4 | STATUS | 1 | lock_lost | write 1 to clear | 0 | set when lock is lost, sticky |
| 4 | STATUS | 2 | cal_done | read only | 0 | band search finished |
| 4 | STATUS | 3 | cal_fail | read only | 0 | no band passed its range check |
| 4 | STATUS | 6:4 | band_in_use | read only | 0 | band code at the band pins |

After reset CTRL, DIV, BAND, PUMP and STATUS read 0x01, div_strap, 0x00, 0x44 and 0x00. The DIV
flops reset to 0, but DIV and the nsel pins follow div_strap until the flops hold the strap value,
one or two cycles after the synchronised reset release, and from then on hold it. The straps must
therefore be steady at reset release, and later changes of the straps have no effect. A DIV write
before the strap is loaded is ignored. A loss of lock in the same cycle as a write that clears
lock_lost leaves lock_lost set.

A written field reaches the pins with the following delays. nsel follows DIV on the write edge
itself. band, trim and bypass follow on the next edge. The sequencer acts on a CTRL write on the
next edge and on a DIV write on the write edge itself, and en, rstb, preset and slope follow its
state one edge later.

## Start-up sequence

The controller brings the loop up from reset release with the ratio of the straps and needs no
register write. Its sequencer steps through the states below, one refclk edge at a time. The
feedback edges are counted in windows, each started by the sequencer and run by the window counter.
A window waits 16 cycles for the oscillator to settle, counts fb edges over 64 cycles and reports
its count 16 cycles after it closes. A count that has not moved in those 16 cycles is reported as
zero, which is how a stopped ring reads. With a cycle to start and a cycle to act on the report, a
single count takes 98 cycles. On target the count is 64, one fb edge a reference cycle.

1. OFF is the reset state, with en, rstb, preset and slope low, band 0 and trim 4. The sequencer
   leaves it on the first edge after the reset synchroniser has released, which is two to three
   cycles after rst_n rises.
2. BIAS raises en, which starts the bias and the V-I converter, releases the PFD and lets the duty
   corrector run. It lasts 128 cycles.
3. PRESET raises preset, which ties vc to the tap near VDD/2 and holds the pump off, and lasts 256
   cycles for C1 to charge to the tap. rstb stays low and fb is held.
4. SEARCH raises rstb and keeps the tie. A binary search over the three band bits starts at band 4
   and takes one count for each bit, from the most significant down. A count above 64 means that the
   band is too fast at the tap and clears the bit under test, and the next lower bit is set for the
   following trial. A fourth count is then taken at the chosen band and judged against that band's
   bounds in the table below. The bounds keep the lock vc inside the control window, 0.25 V to VDD -
   0.285 V, once the bias has settled. At the ss process and -40 C with passives high the bias is
   still settling through SEARCH after en rises, so the ring counts fast, and at some ratios the
   search chooses the band below and the loop locks above the window's top.
5. A fourth count under its band's low bound takes one more count in the band above, and one over
   its high bound takes one in the band below, where that band exists. The band of that count is
   kept if it passes. cal_done is set when the search ends, and cal_fail as well if the last count
   fails, in which case the sequencer stops in FAIL.
6. SLOPE measures the oscillator's gain with the tie held. Four back-to-back windows are summed at
   the tap. slope is then raised, and after 256 cycles, in which C1 follows the raised tap through
   R, four more windows are summed there. The difference of the two sums is the slope count 256 Kvco
   dV/(N fref), where dV is the rise of the tap (Loop design from measured blocks, section Pump
   trim). The count does not depend on the band's V0, and an offset that moves the band lines does
   not move the trim. At that corner the ring is still slowing after en rises, so the slope count
   reads low and the trim code comes out higher than with a settled bias. A negative difference,
   from a ring that slowed, reads as zero. The trim code
   is the number of the steps @trim_steps@ that the slope count does not exceed, so a count above
   the first step gives code 0 and one at or below the last gives code 7. The pump then runs at
   (9 + code)/13 of its code-4 current.
7. CLOSE drops preset and slope, applies the trim code and starts a train of back-to-back windows.
   It moves to TRACK when the first window opens.
8. TRACK keeps a running sum of each window's count less 64, which is the phase walk of fb in whole
   cycles. lock is set at the end of the fourth consecutive window in which the sum stays within one
   count. A window whose sum reaches two counts resets the sum and the run of good windows.

@band_bounds@

The bounds and the trim steps are the module adaslope_tables, which is generated from the model's
parameter files of the corners and crossings (`make tables`) and must not be edited by hand.

| Step | State | Reference cycles | us at 250 MHz |
|---|---|---|---|
| reset synchroniser, from rst_n release to the edge that leaves OFF | OFF | 2 to 3 | 0.008 to 0.012 |
| bias start | BIAS | 128 | 0.512 |
| preset tie | PRESET | 256 | 1.024 |
| binary search, three counts | SEARCH | 294 | 1.176 |
| fourth count at the chosen band | SEARCH | 98 | 0.392 |
| count in a neighbouring band, when taken | SEARCH | 98 | 0.392 |
| four windows summed at the tap | SLOPE | 290 | 1.160 |
| raised tap, wait for C1 | SLOPE | 256 | 1.024 |
| four windows summed at the raised tap | SLOPE | 290 | 1.160 |
| loop closed, first window opens | CLOSE | 18 | 0.072 |
| four windows within one count | TRACK | 272 | 1.088 |

Without the neighbour count the fixed steps add up to 1902 cycles (7.608 us) from the edge that
leaves OFF, and to 1904 or 1905 cycles (7.62 us) from rst_n release. A neighbour count adds one
count, and each TRACK window that fails the lock check restarts the run of four.
@lock_time@

The sequencer re-enters this sequence at three points. When power-down, enable low or bypass is
ended, it starts again at BIAS on the edge after the write, and lock follows 1903 cycles (7.61 us)
after the write edge. A DIV write that changes the ratio, and a loss of lock with auto_recal set,
restart it at PRESET, and lock follows 1774 cycles (7.10 us) later. When open_loop is cleared after
PRESET has run out, SEARCH starts on the next edge and lock follows 1519 cycles (6.08 us) after the
write edge. With BAND override set the search is a single count, which takes 294 cycles off each of
these figures.

During the start-up the output runs at the frequencies that the search and the gain measurement
visit, and it is at N times the reference only in TRACK. lock is the flag that qualifies it.

## Modes

The sequencer runs only while enable is high and power_down and bypass are low. Any other setting
sends it to OFF on the next edge. The modes and their outputs are summarised below, and each mode is
described after the table. With BAND bit 7 set the band pins carry BAND bits 2:0, and with PUMP bit
7 set the trim pins carry PUMP bits 2:0, whatever the mode.

| Mode | Set by | State | en | rstb | preset | band | trim | bypass | out | lock | STATUS lock, lock_lost, cal_done, cal_fail |
|---|---|---|---|---|---|---|---|---|---|---|---|
| normal lock | reset, CTRL = 0x01 | TRACK | 1 | 1 | 0 | searched | measured | 0 | N fref, corrected | 1 | 1, kept, 1, 0 |
| power-down | CTRL bit 1, or bit 0 low | OFF | 0 | 0 | 0 | held | held | 0 | stopped | 0 | 0, kept, 0, 0 |
| bypass | CTRL bit 2 with bit 1 low | OFF | 0 | 0 | 0 | held | held | 1 | reference | 0 | 0, kept, 0, 0 |
| open loop | CTRL bit 3 | PRESET | 1 | 0 | 1 | held | 4 | 0 | band at the tap | 0 | 0, kept, 0, 0 |
| loss of lock | TRACK window off by two counts | TRACK | 1 | 1 | 0 | held | held | 0 | loop closed | 0 | 0, 1, 1, 0 |
| cal_fail | last search count out of bounds | FAIL | 1 | 1 | 1 | last counted | 4 | 0 | band at the tap | 0 | 0, kept, 1, 1 |

### Normal lock

After reset with CTRL at 0x01 the sequencer runs the start-up sequence and stays in TRACK. The band
pins hold the searched band and the trim pins the code of the slope count, and STATUS shows them as
band_in_use and trim_in_use. out runs at N times the reference with its duty corrected, and lock is
set. The lock check goes on in each window.

### Power-down

Setting power_down, or clearing enable, sends the sequencer to OFF. en, rstb, preset and slope fall
one edge later. The bias, the V-I converter and the ring stop, the PFD is held in reset, the divider
is held and the duty corrector returns to its reset point. The band and trim pins keep their values.
lock, cal_done and cal_fail are cleared, and lock_lost keeps its value. power_down also forces the
bypass pin low, and out stays static. Clearing power_down (with enable high) restarts the sequence
at BIAS.

### Bypass

Setting bypass with power_down low raises the bypass pin on the next edge, and clkbuf then passes
the reference to out. The sequencer goes to OFF as in power-down, with en low, the ring is stopped
and lock is clear. The corrector is held at its reset point, and the reference reaches out
uncorrected. Clearing bypass restarts the sequence at BIAS and the loop locks again.

### Open loop

Setting open_loop while the sequencer is in SEARCH, SLOPE, CLOSE, TRACK or FAIL sends it to PRESET
at once. Set in OFF or BIAS, it lets the sequence run on to PRESET. The sequencer counts out the 256
cycles of PRESET and then stays there. vc is tied to the tap, rstb is low and fb is held, and the
ring runs free at the frequency of the band on the band pins at the tap, which is the last band
searched, band 0 after reset, or the override band. A restart from a running state sets the measured
trim back to 4. lock, cal_done and cal_fail are clear. Clearing open_loop lets the sequencer go on
to SEARCH as soon as PRESET has run out, and the loop locks again. With the BAND override set, the
ring runs in the override band, and that band alone is searched when open_loop is cleared.

### Band override

Setting BAND bit 7 drives the band pins from BAND bits 2:0 on the next edge, in any state, and does
not restart the sequencer. When the sequencer leaves PRESET with the override set, SEARCH takes a
single count in the override band and judges it against that band's bounds, with no binary search
and no neighbour count. A count within the bounds goes on to the gain measurement and lock in that
band, and a count outside them ends in cal_fail. An override written in TRACK moves the ring to the
new band at once, which the lock check will then judge. The override band is searched when it is
written before PRESET ends, for example in power-down or open loop, or before a DIV write that
restarts the sequencer. Clearing the override returns the band pins to the searched band, which is
the override band itself when the last search ran with the override set.

### Pump-trim override

Setting PUMP bit 7 drives the trim pins from PUMP bits 2:0 on the next edge, in any state. The gain
measurement still runs and its code is kept, and clearing bit 7 returns the trim pins to that code.
PUMP bits 6:4 read the code at the trim pins, which is the manual code while bit 7 is set.

### Auto recalibration

With auto_recal set, a loss of lock in TRACK sends the sequencer to PRESET, from where it runs the
search, the gain measurement and the lock check again. The band and trim pins keep their values
until the new search starts, when the measured trim returns to 4 and cal_done is cleared. The
restart is taken only on a loss of lock, and a cal_fail is not retried.

### DIV write

A DIV write with a value that differs from the ratio in use changes the nsel pins on the write edge
and, in PRESET, SEARCH, SLOPE, CLOSE, TRACK or FAIL, restarts the sequencer at PRESET on the same
edge. lock, cal_done and cal_fail are cleared, the measured trim returns to 4, and lock_lost is not
set. A write of the ratio in use has no effect. In OFF and BIAS the new ratio is stored and the
sequence in progress uses it.

### Loss of lock

In TRACK, a window after which the running sum reaches two counts while lock is set clears lock and
sets lock_lost. A stopped feedback clock gives a window count of zero and is caught the same way.
Without auto_recal the sequencer stays in TRACK with the loop closed, the band and trim unchanged,
and sets lock again after four consecutive good windows. lock_lost stays set until a 1 is written to
STATUS bit 1.

### cal_fail

cal_fail is set when the last count of the search is outside its band's bounds, after the neighbour
count where one is taken. This happens when no band reaches the target inside the control window, as
with a target above the top band, and with a ring that does not run, whose zero counts walk the
search up to band 7. The sequencer stops in FAIL with the tie held and rstb high, so the ring and
out run at the frequency of the failed band at the tap, not at the target. cal_done and cal_fail are
set and lock stays clear. FAIL is left only through a DIV write of a new ratio, open_loop,
power-down, enable, bypass or reset.

## Duty-cycle corrector

clkbuf takes the ring's second stage and the reference. Each passes through its own gate, and the
two are merged in one gate whose pull-up is fed through pmos head devices and whose pull-down
through nmos foot devices, both gated by the node trim. A first inverter and an output inverter then
drive out. With bypass low the reference gate is disabled and out follows the ring, and with bypass
high the ring gate is disabled and out follows the reference.

The corrector averages out through an RC of 100 kohm and 10 fF, a time constant of 1 ns, and
compares the mean with a divider reference at 0.4976 VDD filtered in the same way. A differential
pair with a mirror load integrates their difference on trim, which carries a 1.3 pF capacitor with a
200 ohm zero. trim starves the merge gate from both rails, so a rise in trim delays the rise of the
merged edge and hastens its fall. The loop settles where the mean of out equals the reference, near
50% duty. The pair, the load, the head and the foot are built of single-fin units to average down
the threshold offset of each unit.

The integrator runs only while en is high and bypass is low. While en is low or bypass is high its
tail is switched off and trim is tied to the divider reference, near VDD/2, which is the corrector's
reset point. The corrector therefore starts from that point whenever en rises or bypass falls, which
in the start-up sequence is at BIAS. The benches drive clkbuf at input duty cycles of 40% and 60%,
and under mismatch at 34% and 62%, at 4 and 7 GHz. Its settling from the reset point is measured on
the buffer bench and is listed again with the results.
@duty_settling@

## Packaged model

The module adaslope is the IP as a chip team instantiates it in a simulation. It contains the
controller of the RTL deliverable and adaslope_core_model, a real-number model of each analog block
fitted to the block benches, with the ports of the IP and vc as a real. It locks from reset release
with the ratio of its strap pins and no register write.

### Compiling

The file list names every source in the order that Icarus and Verilator read. Its paths start at
`${ADASLOPE_HOME}`, the IP's root, and one define chooses the parameter file at compile time.

```
export ADASLOPE_HOME=/path/to/adaslope
iverilog -g2012 -DADASLOPE_SS -f $ADASLOPE_HOME/model/adaslope.f top.sv
verilator --lint-only -Wall +define+ADASLOPE_SS $ADASLOPE_HOME/model/adaslope.vlt -f $ADASLOPE_HOME/model/adaslope.f --top-module adaslope
```

The model is simulated in Icarus Verilog 13. Verilator lints it clean with the waivers of
model/adaslope.vlt, but it has not been simulated under Verilator.

| Define | Parameter file | Process, supply, temperature, rscale, cscale |
|---|---|---|
| none or ADASLOPE_TT | params/tt.sv | tt, 0.7 V, 25 C, 1.0, 1.0 |
| ADASLOPE_SS | params/ss.sv | ss, 0.665 V, 125 C, 1.2, 1.1 |
| ADASLOPE_FF | params/ff.sv | ff, 0.735 V, -40 C, 0.8, 0.9 |
| ADASLOPE_SLOW_COLD | params/crossings/slow_cold.sv | ss, 0.665 V, -40 C, 1.2, 1.1 |
| ADASLOPE_FAST_HOT | params/crossings/fast_hot.sv | ff, 0.665 V, 125 C, 0.8, 0.9 |
| ADASLOPE_PASSIVES_HIGH | params/crossings/passives_high.sv | ff, 0.735 V, -40 C, 1.2, 1.1 |
| ADASLOPE_PASSIVES_LOW | params/crossings/passives_low.sv | ss, 0.665 V, 125 C, 0.8, 0.9 |

At time zero the model prints the parameters it was compiled with, for example `adaslope model:
parameters of ss (ss, 0.665 V)`. A misspelt define falls back to tt, which that line shows. The
parameter files are written by the model bench from the block benches and must not be edited by
hand, because the controller's range checks are generated from the same files. The model files use
`timescale 1s/1fs` and the controller `timescale 1ns/1ps`, and delays inside the model are in
seconds.

### Instance

```
adaslope #(.VC_START(0.0)) pll (
  .refclk(refclk), .rst_n(rst_n), .div_strap(2'd3),
  .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
  .clkout(clkout), .lock(lock), .vc(vc), .idd(idd)
);
```

VC_START sets vc and C1 at time zero, as an initial condition does in SPICE, and 0 V is the state
after power-up.

| Port | Direction | Type | Function |
|---|---|---|---|
| refclk | input | wire | 250 MHz reference |
| rst_n | input | wire | asynchronous reset, active low |
| div_strap[1:0] | input | wire | ratio code, loaded at reset release |
| addr[3:0], wdata[7:0], we | input | wire | register port |
| rdata[7:0] | output | wire | register read data, combinational |
| clkout | output | wire | output clock, the reference in bypass, low in power-down |
| lock | output | wire | lock flag |
| vc | output | real | control voltage in V, without supply noise or ripple below the pump's pulses |
| idd | output | real | supply current in A of the bias, V-I converter, ring, first two divider stages and output buffer |

### Coverage

The registers, the start-up sequence, the STATUS bits, loss of lock, cal_fail, auto recalibration
and the restart on a DIV write come from the controller's RTL itself and follow it cycle by cycle.
The analog blocks are modelled as follows.

| Module | Behaviour |
|---|---|
| adaslope_pfd_model | up and dn set by the reference and feedback edges with the measured skew, cleared after their measured reset delays, held clear while en is low |
| adaslope_chargepump_model | up, down and leakage currents as lines in vc, scaled by the trim (9 + code of 13), with the preset tie and the raised slope tap as voltages behind resistances |
| adaslope_loopfilter_model | R in series with C1 and C2 across, integrated exactly between changes of the pump and at least every 100 ps |
| adaslope_oscillator_model | bias, V-I converter and ring as a line in vc for each band above its knee, integrated as a phase, stopped low while en is low |
| adaslope_div2_model, adaslope_divm_model | the divider chain, with divm's first output rise on the second clock edge after rstb rises and the chain's delay on its output |
| adaslope_clkbuf_model | the reference in bypass. Otherwise the ring until the corrector has run for 20 ns with en high, and from then on a rise with the ring and a fall half a ring period later |

idd is zero while en is low and leaves out the pump, the PFD and the counter. The model prints an
error, without stopping, when vc leaves the rails by more than 50 mV or the oscillator stops while
enabled with vc at 0.25 V or above.

The model leaves out the following:

- noise of any kind, and clkout has no jitter
- mismatch, since a die's band lines, oscillator gain, pump current and duty are those of the nominal
  circuit at its corner
- the corrector's settling, during which clkout follows the ring, and any duty error after it
- temperature steps, apart from a separate build of the model for the pin bench
- the supply, since the model has no supply pins and holds vc and all delays at the parameter
  file's VDD

## Verification

Every transistor figure is simulated in ngspice on the schematic netlists with junction areas and
an estimated wire capacitor on every net, since no analog layout is drawn on ASAP7. Every bench runs
at tt, ss and ff, and the shortest bench of each block and the loop bench run once at each of four
crossings of the corners that the ranges allow (slow and cold, fast and hot at 0.665 V, passives
high with fast transistors and passives low with slow transistors). The model's figures come from the real-number model, whose parameters the model bench
fits to the block benches at the same corner, and the model is checked against the transistor loop
on its response to a phase step.

The closed loop on transistors runs at 7 GHz in the band that the controller's search picks, at the
trim of that band's slope count, and starts from the preset voltage with a phase step. Cold start,
the band search and the lock time are run on the model around the controller's RTL. Mismatch is a
threshold offset of 20 mV sigma on every device, drawn for 30 fixed seeds. The duty bench reads each
seed's frequency at ring1 through the first divider, where the search counts, and judges its band,
its oscillator gain and its loop with its own pump's offsets at every trim code that its slope
count can read. The output duty rows are judged on clkbuf alone under its own offsets, driven
through 600 ohm at 34% and 62% duty, the ends of the ring's duty spread over every corner widened
by at least three points, and the duty bench holds every seed's ring duty inside that range. Each
unit group of clkbuf runs as one device at the mean of its units' offsets.

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its
devices are silent in transient. The ring's impulse sensitivity function is simulated, the noise of
every other source is taken from .noise, and the budget shapes each through the loop. The reference's
own noise is left out.

The wire-load study runs the benches with the ring, V-I output and first divider loads doubled, and
with every wire load doubled (Wire-load study). The ring's wire lowers every band by about 5%, and
the one row that it breaks is listed under Known limits.

@generated@
