`timescale 1ns / 1ps

module logic_tb;

  localparam int CTRL   = 0;
  localparam int DIV    = 1;
  localparam int BAND   = 2;
  localparam int PUMP   = 3;
  localparam int STATUS = 4;

  localparam int WINDOW = 64;

  // bounds in controller reference cycles from reset release
  localparam int LOCK_BOUND = 2500;

  // reset synchroniser 2, OFF 1, BIAS 128, PRESET 256, four counts and the neighbour step's
  // fifth of 16 + 64 + 16 with a cycle each to start and to report, and the fb count
  // synchroniser 3
  localparam int COUNT_CYCLES  = 1 + 16 + 64 + 16 + 1;
  localparam int SEARCH_CYCLES = 5 * COUNT_CYCLES;
  localparam int CAL_BOUND     = 2 + 1 + 128 + 256 + SEARCH_CYCLES + 3;

  // a partial window and one that reads zero, its time-out and the synchroniser
  localparam int STOP_BOUND = 2 * WINDOW + 16 + 3 + 1;

  // the running sum walks 0.64 a window at a 1% error, so it reaches two within five windows
  localparam int DRIFT_BOUND = 5 * WINDOW + 16 + 3 + 1;

  string case_name;
  int    bound;
  real   window_bottom;
  real   window_top;
  int    expect_band;
  int    failures = 0;

  real  loop_period = 4.0;
  real  ctrl_period = 4.0;
  logic ref_loop = 1'b0;
  logic ref_ctrl = 1'b0;

  // starts unknown, so the first assertion is an edge for every asynchronous reset
  logic       rst_n;
  logic [1:0] div_strap = 2'd3;
  logic [3:0] addr = 4'(STATUS);
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  wire  [7:0] rdata;

  wire        fb_model;
  wire        fb_ctrl;
  wire        out;
  real        vc;
  wire        en, rstb, preset, slope, bypass, lock;
  wire  [2:0] band;
  wire  [2:0] trim;
  wire  [1:0] nsel;

  logic gate_open = 1'b1;
  int   cycle = 0;
  int   out_edges = 0;

  // separate references so that the controller's can be moved against the loop's
  always #(loop_period / 2) ref_loop = !ref_loop;
  always #(ctrl_period / 2) ref_ctrl = !ref_ctrl;

  always @(posedge ref_ctrl) cycle <= rst_n ? cycle + 1 : 0;
  always @(posedge out) out_edges++;

  // slips are swallowed between the core and the controller
  assign fb_ctrl = fb_model && gate_open;

  adaslope_core_model core (
    .refclk (ref_loop),
    .en     (en),
    .rstb   (rstb),
    .preset (preset),
    .slope  (slope),
    .band0  (band[0]),
    .band1  (band[1]),
    .band2  (band[2]),
    .nsel0  (nsel[0]),
    .nsel1  (nsel[1]),
    .trim0  (trim[0]),
    .trim1  (trim[1]),
    .trim2  (trim[2]),
    .bypass (bypass),
    .vc     (vc),
    .fb     (fb_model),
    .out    (out)
  );

  adaslope_ctrl dut (
    .refclk    (ref_ctrl),
    .rst_n     (rst_n),
    .div_strap (div_strap),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .fb        (fb_ctrl),
    .en        (en),
    .rstb      (rstb),
    .preset    (preset),
    .slope     (slope),
    .band      (band),
    .nsel      (nsel),
    .trim      (trim),
    .bypass    (bypass),
    .lock      (lock)
  );

  // every search count, its band and the trim that the sequencer takes, for the bench to
  // replay against the tables (SEARCH is state 3)
  int counted = 0;

  always @(posedge ref_ctrl)
    if (rst_n === 1'b1 && dut.sequencer.window_done && dut.sequencer.state == 3) begin
      counted++;
      $display("counted%0d_band = %0d", counted, dut.sequencer.trial);
      $display("counted%0d_count = %0d", counted, dut.sequencer.window_count);
    end

  // checks and figures

  task automatic check(input bit ok, input string message);
    if (!ok) begin
      failures++;
      $display("failed: %s", message);
    end
  endtask

  task automatic figure(input string name, input real value);
    $display("%s = %0.4f", name, value);
  endtask

  // register port, with STATUS on rdata between accesses

  task automatic write_reg(input int address, input int data);
    @(negedge ref_ctrl);
    addr  = 4'(address);
    wdata = 8'(data);
    we    = 1'b1;
    @(negedge ref_ctrl);
    we    = 1'b0;
    addr  = 4'(STATUS);
  endtask

  task automatic read_reg(input int address, output logic [7:0] data);
    @(negedge ref_ctrl);
    addr = 4'(address);
    #0.1 data = rdata;
    addr = 4'(STATUS);
  endtask

  function automatic bit status_lock();     return rdata[0] === 1'b1; endfunction
  function automatic bit status_lost();     return rdata[1] === 1'b1; endfunction
  function automatic bit status_done();     return rdata[2] === 1'b1; endfunction
  function automatic bit status_fail();     return rdata[3] === 1'b1; endfunction
  function automatic int status_band();     return int'(rdata[6:4]); endfunction

  // waiting

  typedef enum {LOCKED, UNLOCKED, CAL_DONE, LOST, PRESET_ON, SEARCHING, RESTARTED} condition_t;

  function automatic bit holds(input condition_t condition);
    case (condition)
      LOCKED:    return lock === 1'b1;
      UNLOCKED:  return lock !== 1'b1;
      CAL_DONE:  return status_done();
      LOST:      return status_lost();
      PRESET_ON: return preset === 1'b1;
      SEARCHING: return preset === 1'b1 && rstb === 1'b1;
      RESTARTED: return preset === 1'b1 && rstb === 1'b0;
      default:   return 1'b0;
    endcase
  endfunction

  // cycles until the condition holds, or -1 if it does not within the limit
  task automatic await(input condition_t condition, input int limit, output int waited);
    waited = 0;
    @(negedge ref_ctrl);
    while (!holds(condition) && waited < limit) begin
      @(negedge ref_ctrl);
      waited++;
    end
    if (!holds(condition))
      waited = -1;
  endtask

  task automatic out_frequency(output real ghz);
    int  first;
    real start_time;
    @(posedge ref_ctrl);
    first      = out_edges;
    start_time = $realtime;
    repeat (WINDOW) @(posedge ref_ctrl);
    ghz = (out_edges - first) / ($realtime - start_time);
  endtask

  // the outputs that a quiet state must hold still
  function automatic logic [14:0] outputs();
    return {en, rstb, preset, slope, bypass, lock, band, nsel, trim};
  endfunction

  // stimulus

  task automatic start(input int strap, input real period);
    rst_n       = 1'b0;
    we          = 1'b0;
    addr        = 4'(STATUS);
    div_strap   = 2'(strap);
    loop_period = period;
    ctrl_period = period;
    repeat (4) @(posedge ref_ctrl);

    // release between edges, as an asynchronous reset would, and let the reset synchroniser
    // clear before any register write
    #(period / 4) rst_n = 1'b1;
    repeat (3) @(posedge ref_ctrl);
  endtask

  // swallow whole fb pulses, opening and closing the gate only while fb is low
  task automatic swallow(input int pulses);
    @(negedge fb_model);
    gate_open = 1'b0;
    repeat (pulses) @(posedge fb_model);
    @(negedge fb_model);
    gate_open = 1'b1;
  endtask

  // lock from reset release and hold it

  task automatic expect_lock(input string name, input int strap, output bit locked);
    int  waited;
    real ghz;
    real target;

    target = (16 + 4 * strap) * 1.0 / loop_period;
    await(LOCKED, LOCK_BOUND - cycle, waited);
    locked = (waited >= 0);
    check(locked, $sformatf("%s: no lock within %0d cycles of reset release", name, LOCK_BOUND));
    if (!locked)
      return;

    figure({name, "_cycles"}, cycle);
    figure({name, "_us"}, cycle * ctrl_period / 1000.0);
    figure({name, "_band"}, band);
    figure({name, "_trim"}, trim);
    figure({name, "_slope_count"}, dut.sequencer.slope_sum);
    check(status_done() && !status_fail(), $sformatf("%s: locked without a clean calibration", name));
    check(status_lock() && !status_lost(), $sformatf("%s: STATUS lock %b lock_lost %b", name, rdata[0], rdata[1]));
    check(status_band() == band, $sformatf("%s: STATUS band %0d, band output %0d", name, status_band(), band));

    out_frequency(ghz);
    figure({name, "_out_ghz"}, ghz);
    check(ghz > 0.995 * target && ghz < 1.005 * target,
          $sformatf("%s: output at %0.4f GHz against %0.4f GHz", name, ghz, target));
    check(nsel == strap, $sformatf("%s: nsel %0d against %0d", name, nsel, strap));
  endtask

  task automatic lock_case(input int strap, input int windows, input int expect_band);
    bit locked;
    int waited;

    start(strap, 4.0);
    expect_lock("lock", strap, locked);
    if (!locked)
      return;

    await(UNLOCKED, windows * WINDOW, waited);
    check(waited < 0, $sformatf("lock dropped %0d cycles after it was flagged", waited));
    check(!status_lost(), "lock_lost set in a clean lock");
    figure("held_windows", windows);
    figure("vc_mv", vc * 1000.0);
    check(vc > window_bottom && vc < window_top,
          $sformatf("vc %0.4f V outside the %0.3f to %0.3f V window", vc, window_bottom, window_top));
    if (expect_band >= 0)
      check(band == expect_band, $sformatf("band %0d against %0d", band, expect_band));
  endtask

  // a reference period from the bench, for targets between bands
  task automatic period_case(input int strap);
    real period;
    bit  locked;

    if (!$value$plusargs("period=%f", period)) begin
      check(1'b0, "no +period= given");
      return;
    end
    start(strap, period);
    expect_lock("lock", strap, locked);
    if (!locked)
      return;
    figure("vc_mv", vc * 1000.0);
    check(vc > window_bottom && vc < window_top,
          $sformatf("vc %0.4f V outside the %0.3f to %0.3f V window", vc, window_bottom, window_top));
  endtask

  // the manual PUMP setting holds through the search and lock, and clearing it hands the trim back
  task automatic manual_trim_case();
    bit         locked;
    int         moved;
    logic [7:0] value;

    start(3, 4.0);
    write_reg(PUMP, 8'h82);
    moved = 0;
    fork
      expect_lock("lock", 3, locked);
      while (lock !== 1'b1 && cycle < LOCK_BOUND) begin
        @(negedge ref_ctrl);
        if (trim != 2)
          moved++;
      end
    join
    check(moved == 0, $sformatf("trim left the manual setting for %0d cycles", moved));
    if (!locked)
      return;
    read_reg(PUMP, value);
    check(value == 8'ha2, $sformatf("PUMP reads %h with the manual setting 2", value));

    write_reg(PUMP, 8'h02);
    repeat (2) @(posedge ref_ctrl);
    read_reg(PUMP, value);
    figure("released_trim", trim);
    figure("released_slope_count", dut.sequencer.slope_sum);
    check(value[7] == 1'b0 && value[6:4] == trim && value[2:0] == 3'd2,
          $sformatf("PUMP reads %h, trim %0d after the manual bit is cleared", value, trim));
  endtask

  // targets the search cannot reach, and a ring that never runs

  task automatic fail_case(input int strap, input real period, input int expect_band, input bit report);
    int waited;

    start(strap, period);
    await(CAL_DONE, CAL_BOUND - cycle, waited);
    check(waited >= 0, $sformatf("search not done within %0d cycles of reset release", CAL_BOUND));
    if (waited < 0)
      return;

    figure("cal_cycles", cycle);
    figure("band", band);
    check(status_fail(), "cal_fail not set");
    check(band == expect_band && status_band() == expect_band,
          $sformatf("band %0d, STATUS band %0d, against %0d", band, status_band(), expect_band));
    if (report)
      figure("unreachable_reported", status_fail() && band == expect_band);

    // the band is kept and the loop stays open
    await(LOCKED, 8 * WINDOW, waited);
    check(waited < 0, "lock flagged after cal_fail");
    check(preset === 1'b1 && band == expect_band, "preset or band moved after cal_fail");
  endtask

  // faults in TRACK

  task automatic slip_case();
    bit locked;
    int waited;
    int pulses;
    logic [7:0] status;

    start(3, 4.0);
    expect_lock("lock", 3, locked);
    if (!locked)
      return;
    repeat (8 * WINDOW) @(posedge ref_ctrl);

    // the running sum may stand at -1, 0 or +1 in lock, so the slip is sized to walk it to
    // exactly -2, the detector's bound, right after a window has been added
    @(posedge dut.sequencer.window_done);
    @(negedge ref_ctrl);
    pulses = 2 + int'(dut.sequencer.sum);
    figure("slip_pulses", pulses);
    check(pulses >= 1 && pulses <= 3, $sformatf("running sum %0d in lock", dut.sequencer.sum));
    if (pulses < 1 || pulses > 3)
      return;
    swallow(pulses);
    await(LOST, 3 * WINDOW, waited);
    check(waited >= 0, "a slip that walks the running sum to two did not set lock_lost");
    if (waited < 0)
      return;
    figure("lost_cycles", waited);
    check(lock === 1'b0, "lock still set after lock_lost");
    check(preset === 1'b0, "restarted without auto_recal");

    await(LOCKED, 6 * WINDOW, waited);
    check(waited >= 0, "lock not flagged again after the slip");
    figure("relock_cycles", waited);
    check(status_lost(), "lock_lost not sticky");

    write_reg(STATUS, 8'h02);
    read_reg(STATUS, status);
    check(status[1] == 1'b0 && status[0] == 1'b1, $sformatf("STATUS %h after clearing lock_lost", status));
  endtask

  task automatic drift_case();
    bit locked;
    int waited;

    start(3, 4.0);
    expect_lock("lock", 3, locked);
    if (!locked)
      return;
    write_reg(CTRL, 8'h11);
    repeat (4 * WINDOW) @(posedge ref_ctrl);
    check(lock === 1'b1, "lock dropped before the error");

    // the loop stays on its own reference, so the ring runs 1% slow against the controller's
    ctrl_period = 3.96;
    await(LOST, DRIFT_BOUND, waited);
    check(waited >= 0, $sformatf("1%% frequency error not caught within %0d cycles", DRIFT_BOUND));
    if (waited < 0)
      return;
    figure("lost_cycles", waited);
    figure("lost_us", waited * ctrl_period / 1000.0);

    await(PRESET_ON, 3, waited);
    check(waited >= 0, "auto_recal did not restart at PRESET");
  endtask

  task automatic stop_case();
    bit locked;
    int waited;

    start(3, 4.0);
    expect_lock("lock", 3, locked);
    if (!locked)
      return;
    // stop part way into a window
    repeat (4 * WINDOW + 17) @(posedge ref_ctrl);
    force fb_model = 1'b0;
    await(LOST, STOP_BOUND, waited);
    check(waited >= 0, $sformatf("stopped fb not caught within %0d cycles", STOP_BOUND));
    figure("lost_cycles", waited);
    release fb_model;
  endtask

  // ratio changes

  task automatic div_change_case();
    bit locked;
    int waited;

    start(0, 4.0);
    expect_lock("lock", 0, locked);
    if (!locked)
      return;

    write_reg(DIV, 3);
    await(RESTARTED, 3, waited);
    check(waited >= 0, "a DIV write in TRACK did not restart at PRESET");
    check(lock === 1'b0, "lock kept over a new ratio");
    cycle = 0;
    expect_lock("relock", 3, locked);
    check(!status_lost(), "a new ratio set lock_lost");
  endtask

  task automatic div_search_case();
    bit locked;
    int waited;
    int clean_band;

    // the band that a clean search at N = 28 finds
    start(3, 4.0);
    expect_lock("clean", 3, locked);
    if (!locked)
      return;
    clean_band = band;

    start(0, 4.0);
    await(SEARCHING, CAL_BOUND, waited);
    check(waited >= 0, "search did not start");
    if (waited < 0)
      return;

    // mid-search, after the first count and inside the second
    repeat (150) @(posedge ref_ctrl);
    check(preset === 1'b1 && rstb === 1'b1, "search over before the DIV write");
    write_reg(DIV, 3);
    await(RESTARTED, 3, waited);
    check(waited >= 0, "a DIV write in SEARCH did not restart at PRESET");

    cycle = 0;
    await(CAL_DONE, CAL_BOUND, waited);
    check(waited >= 256 + 4 * COUNT_CYCLES - 8, $sformatf("search after the write took %0d cycles", waited));
    expect_lock("relock", 3, locked);
    if (locked)
      check(band == clean_band, $sformatf("band %0d after the write, %0d from a clean search", band, clean_band));
  endtask

  // modes

  task automatic power_down_case();
    bit locked;
    int waited;
    int toggles;
    logic [13:0] held;
    logic [7:0] status;

    start(3, 4.0);
    expect_lock("lock", 3, locked);
    if (!locked)
      return;

    write_reg(CTRL, 8'h03);
    repeat (2) @(negedge ref_ctrl);
    check(en === 1'b0 && rstb === 1'b0 && preset === 1'b0 && lock === 1'b0 && bypass === 1'b0,
          $sformatf("power-down: en %b rstb %b preset %b lock %b bypass %b", en, rstb, preset, lock, bypass));

    held    = outputs();
    toggles = 0;
    repeat (5 * WINDOW) begin
      @(negedge ref_ctrl);
      if (outputs() !== held)
        toggles++;
    end
    figure("toggles", toggles);
    check(toggles == 0, "outputs moved in power-down");
    read_reg(STATUS, status);
    check(status[3:0] == 4'b0000, $sformatf("STATUS %h in power-down", status));

    write_reg(CTRL, 8'h01);
    cycle = 0;
    expect_lock("relock", 3, locked);
  endtask

  task automatic bypass_case();
    bit locked;
    real ghz;

    start(3, 4.0);
    expect_lock("lock", 3, locked);
    if (!locked)
      return;

    write_reg(CTRL, 8'h05);
    repeat (2) @(negedge ref_ctrl);
    check(bypass === 1'b1 && en === 1'b0 && lock === 1'b0,
          $sformatf("bypass: bypass %b en %b lock %b", bypass, en, lock));
    out_frequency(ghz);
    figure("bypass_out_ghz", ghz);
    check(ghz > 0.98 / loop_period && ghz < 1.02 / loop_period,
          $sformatf("bypass output at %0.4f GHz, not the reference", ghz));

    write_reg(CTRL, 8'h01);
    repeat (2) @(negedge ref_ctrl);
    check(bypass === 1'b0, "bypass output still set");
    cycle = 0;
    expect_lock("relock", 3, locked);
  endtask

  task automatic open_loop_case();
    bit locked;
    int waited;
    int moved;

    start(3, 4.0);
    write_reg(BAND, 8'h84);
    write_reg(CTRL, 8'h09);
    await(PRESET_ON, 400, waited);
    check(waited >= 0, "open loop never reached PRESET");

    moved = 0;
    repeat (2000) begin
      @(negedge ref_ctrl);
      if (preset !== 1'b1 || rstb !== 1'b0 || lock !== 1'b0 || band != 4 || status_band() != 4 || status_done())
        moved++;
    end
    figure("open_loop_moved_cycles", moved);
    check(moved == 0, "open loop did not hold the preset and band 4");

    // the override band keeps its range check and closes the loop
    write_reg(CTRL, 8'h01);
    cycle = 0;
    expect_lock("closed", 3, locked);
    if (locked)
      check(band == 4, $sformatf("locked in band %0d, not the override", band));
  endtask

  task automatic override_case();
    bit locked;
    int waited;
    int moved;

    start(2, 4.0);
    write_reg(BAND, 8'h82);
    moved = 0;
    fork
      await(LOCKED, LOCK_BOUND, waited);
      while (lock !== 1'b1 && cycle < LOCK_BOUND) begin
        @(negedge ref_ctrl);
        if (band != 2)
          moved++;
      end
    join
    check(waited >= 0, "no lock with BAND override");
    check(moved == 0, $sformatf("band left the override for %0d cycles", moved));
    check(!status_fail(), "cal_fail in a band that reaches the target");
    figure("override_lock_cycles", cycle);

    // clearing the override keeps the band in use
    write_reg(BAND, 8'h02);
    await(UNLOCKED, 8 * WINDOW, waited);
    check(waited < 0 && band == 2, "clearing the override moved the band or dropped lock");

    // band 0 cannot reach 7 GHz at vc = 0.45 V, so its single count must fail
    write_reg(BAND, 8'h80);
    write_reg(DIV, 3);
    await(RESTARTED, 3, waited);
    check(waited >= 0, "DIV write did not restart");
    await(CAL_DONE, 256 + SEARCH_CYCLES, waited);
    check(waited >= 0 && status_fail() && band == 0,
          $sformatf("override band 0 at 7 GHz: done %0d cal_fail %b band %0d", waited, rdata[3], band));
  endtask

  task automatic register_case();
    logic [7:0] value;

    for (int strap = 0; strap < 4; strap++) begin
      start(strap, 4.0);
      repeat (8) @(posedge ref_ctrl);
      read_reg(CTRL, value);
      check(value == 8'h01, $sformatf("CTRL resets to %h", value));
      read_reg(DIV, value);
      check(value == strap, $sformatf("DIV resets to %h with strap %0d", value, strap));
      read_reg(BAND, value);
      check(value == 8'h00, $sformatf("BAND resets to %h", value));
      read_reg(PUMP, value);
      check(value == 8'h44, $sformatf("PUMP resets to %h", value));
      read_reg(STATUS, value);
      check(value == 8'h00, $sformatf("STATUS resets to %h", value));
      for (int address = 5; address < 16; address++) begin
        read_reg(address, value);
        check(value == 8'h00, $sformatf("unused address %0d reads %h", address, value));
      end
      check(nsel == strap && trim == 4 && band == 0 && bypass === 1'b0 && lock === 1'b0,
            $sformatf("outputs after reset: nsel %0d trim %0d band %0d bypass %b lock %b",
                      nsel, trim, band, bypass, lock));
    end

    // field widths
    write_reg(BAND, 8'hff);
    read_reg(BAND, value);
    check(value == 8'h87, $sformatf("BAND reads %h after ff", value));
    write_reg(PUMP, 8'hff);
    repeat (2) @(posedge ref_ctrl);
    read_reg(PUMP, value);
    check(value == 8'hf7 && trim == 7, $sformatf("PUMP reads %h, trim %0d after ff", value, trim));
    write_reg(DIV, 8'hfe);
    read_reg(DIV, value);
    check(value == 8'h02 && nsel == 2, $sformatf("DIV reads %h, nsel %0d after fe", value, nsel));
    write_reg(CTRL, 8'he1);
    read_reg(CTRL, value);
    check(value == 8'h01, $sformatf("CTRL reads %h after e1", value));
    write_reg(STATUS, 8'hfd);
    read_reg(STATUS, value);
    check(value[3:0] == 4'b0000, $sformatf("STATUS reads %h after a write", value));
  endtask

  // case selection

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      case_name = "";
    if (!$value$plusargs("bound=%d", bound))
      bound = 20000;

    // the control window at the parameter file's supply, which the bench computes
    if (!$value$plusargs("window_bottom=%f", window_bottom) || !$value$plusargs("window_top=%f", window_top)) begin
      window_bottom = 1.0;
      window_top = 0.0;
      check(1'b0, "no +window_bottom= or +window_top= given");
    end

    // Icarus mismatches a case statement on a string, so the cases are an if chain
    // every parameter file's lock is held for 25 windows, five times the drift bound, and the
    // long hold is clean_lock's
    if      (case_name == "lock_n16")      lock_case(0, 25, -1);
    else if (case_name == "lock_n20")      lock_case(1, 25, -1);
    else if (case_name == "lock_n24")      lock_case(2, 25, -1);
    else if (case_name == "lock_n28")      lock_case(3, 25, -1);
    else if (case_name == "lock_4ghz_ff") begin
      if ($value$plusargs("expect_band=%d", expect_band))
        lock_case(0, 25, expect_band);
      else
        check(1'b0, "no +expect_band= given");
    end
    else if (case_name == "clean_lock")    lock_case(3, 1000, -1);
    else if (case_name == "period_n28")    period_case(3);
    else if (case_name == "offset_n16") begin
      if ($test$plusargs("expect_fail"))
        fail_case(0, 4.0, 0, 1'b0);
      else
        lock_case(0, 25, 0);
    end
    else if (case_name == "manual_trim")   manual_trim_case();
    else if (case_name == "above_top")     fail_case(3, 1.25, 7, 1'b1);
    else if (case_name == "below_bottom")  fail_case(0, 13.0, 0, 1'b0);
    else if (case_name == "ring_off") begin
      force fb_model = 1'b0;
      fail_case(3, 4.0, 7, 1'b0);
    end
    else if (case_name == "slip")          slip_case();
    else if (case_name == "drift")         drift_case();
    else if (case_name == "fb_stop")       stop_case();
    else if (case_name == "div_change")    div_change_case();
    else if (case_name == "div_search")    div_search_case();
    else if (case_name == "power_down")    power_down_case();
    else if (case_name == "bypass")        bypass_case();
    else if (case_name == "open_loop")     open_loop_case();
    else if (case_name == "band_override") override_case();
    else if (case_name == "registers")     register_case();
    else check(1'b0, $sformatf("unknown case '%s'", case_name));

    $display("checks_failed = %0d", failures);
    $display("finished = 1");
    $finish(0);
  end

  // cycle bound of the case
  initial begin
    #1;
    repeat (bound) @(posedge ref_loop);
    $display("timed_out = 1");
    $finish(0);
  end

endmodule
