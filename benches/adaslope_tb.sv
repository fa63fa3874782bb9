`timescale 1s/1fs

module adaslope_tb;

  import adaslope_params::*;

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] STATUS = 4'd4;

  localparam real RELEASE = 100e-9;
  localparam int  COUNT_CYCLES = 64;

  real   ref_period = 4e-9;
  real   lock_limit = 0.0;
  int    ratio = 28;
  string mode = "lock";

  logic       refclk = 1'b0;
  logic       rst_n;
  logic [1:0] div_strap = 2'd3;
  logic [3:0] addr = STATUS;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  wire  [7:0] rdata;
  wire        clkout, lock;
  real        vc, idd;

  int         failures = 0;
  bit         watching = 1'b0;
  realtime    released;

  adaslope dut (
    .refclk    (refclk),
    .rst_n     (rst_n),
    .div_strap (div_strap),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .clkout    (clkout),
    .lock      (lock),
    .vc        (vc),
    .idd       (idd)
  );

  always #(ref_period / 2.0) refclk = !refclk;

  task automatic check(input bit ok, input string message);
    assert (ok)
    else begin
      failures++;
      $error("%s: %s", mode, message);
    end
  endtask

  // no output is unknown once reset has been asserted
  always @(negedge refclk)
    if (watching) begin
      // Icarus reads $isunknown of a concatenation as unknown, so each port is asked alone
      check(!$isunknown(rdata) && !$isunknown(clkout) && !$isunknown(lock), $sformatf("unknown output: rdata %b clkout %b lock %b", rdata, clkout, lock));
      check(vc == vc && idd == idd, "vc or idd is not a number");
    end

  // register port, left at STATUS between writes

  task automatic write_reg(input logic [3:0] address, input logic [7:0] value);
    @(negedge refclk);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge refclk);
    we    = 1'b0;
    addr  = STATUS;
  endtask

  // rising clkout edges over a number of reference cycles
  task automatic count_edges(input int cycles, output int edges);
    edges = 0;
    @(posedge refclk);
    fork
      repeat (cycles) @(posedge refclk);
      forever @(posedge clkout) edges++;
    join_any
    disable fork;
  endtask

  // lock from a starting time within the lock-time limit, held while the output is counted
  task automatic expect_lock(input string step, input realtime from, output bit locked);
    locked = 1'b0;
    fork
      @(posedge lock) locked = 1'b1;
      #(lock_limit - ($realtime - from));
    join_any
    disable fork;
    check(locked, $sformatf("%s: no lock within %.2f us", step, 1e6 * lock_limit));
    if (locked) begin
      $display("%s_lock_us = %.3f", step, 1e6 * ($realtime - from));
      check_locked_output(step);
    end
  endtask

  task automatic check_locked_output(input string step);
    int edges;
    int expected;
    bit dropped;

    @(negedge refclk);
    check(rdata[3:0] == 4'b0101, $sformatf("%s: STATUS %h in lock", step, rdata));
    dropped = 1'b0;
    fork
      count_edges(COUNT_CYCLES, edges);
      @(negedge lock) dropped = 1'b1;
    join_any
    disable fork;
    expected = COUNT_CYCLES * ratio;
    $display("%s_edges = %0d", step, edges);
    $display("%s_idd_ma = %.3f", step, 1e3 * idd);
    check(!dropped, $sformatf("%s: lock dropped while the output was counted", step));
    check(edges >= expected - 2 && edges <= expected + 2,
          $sformatf("%s: %0d output edges in %0d reference cycles, against %0d", step, edges, COUNT_CYCLES, expected));
  endtask

  // modes

  task automatic power_down_mode();
    bit locked;
    int edges;

    write_reg(CTRL, 8'h03);
    repeat (2) @(negedge refclk);
    check(lock === 1'b0 && rdata[3:0] == 4'b0000, $sformatf("power-down: lock %b, STATUS %h", lock, rdata));
    count_edges(250, edges);
    check(edges == 0, $sformatf("power-down: %0d output edges in 1 us", edges));
    check(idd == 0.0, $sformatf("power-down: idd %.3e A", idd));

    write_reg(CTRL, 8'h01);
    expect_lock("power_up", $realtime, locked);
  endtask

  task automatic bypass_mode();
    bit locked;
    int edges;

    write_reg(CTRL, 8'h05);
    repeat (2) @(negedge refclk);
    check(lock === 1'b0, "bypass: lock still set");
    count_edges(COUNT_CYCLES, edges);
    $display("bypass_edges = %0d", edges);
    check(edges >= COUNT_CYCLES - 1 && edges <= COUNT_CYCLES + 1,
          $sformatf("bypass: %0d output edges in %0d reference cycles", edges, COUNT_CYCLES));

    write_reg(CTRL, 8'h01);
    expect_lock("bypass_exit", $realtime, locked);
  endtask

  // the band in use is held by BAND and the loop opened at the preset tie
  task automatic open_loop_mode();
    bit locked;
    int edges;
    int band;
    real expected;

    band = int'(rdata[6:4]);
    write_reg(BAND, 8'h80 | 8'(band));
    write_reg(CTRL, 8'h09);
    repeat (500) @(posedge refclk);
    check(lock === 1'b0 && rdata[2] == 1'b0 && int'(rdata[6:4]) == band,
          $sformatf("open loop: lock %b, STATUS %h with band %0d held", lock, rdata, band));
    check(vc > PRESET_V - 0.005 && vc < PRESET_V + 0.005, $sformatf("open loop: vc %.4f V against the tie's %.4f V", vc, PRESET_V));
    count_edges(COUNT_CYCLES, edges);
    expected = COUNT_CYCLES * ref_period * (band_gain(band) * (PRESET_V - band_knee(band)) + F_MIN);
    $display("open_loop_edges = %0d", edges);
    check(edges > 0.99 * expected && edges < 1.01 * expected,
          $sformatf("open loop: %0d output edges against %.1f from band %0d at the tie", edges, expected, band));

    write_reg(CTRL, 8'h01);
    expect_lock("open_loop_exit", $realtime, locked);
    check(int'(rdata[6:4]) == band, $sformatf("open loop exit: locked in band %0d, not %0d", rdata[6:4], band));
  endtask

  // the top band at the window's top is under the target, so the search ends in band 7
  task automatic above_top_mode();
    bit done;

    done = 1'b0;
    fork
      @(posedge rdata[2]) done = 1'b1;
      #(lock_limit);
    join_any
    disable fork;
    check(done, "above top: search not done within the lock-time limit");
    check(rdata[3] == 1'b1 && rdata[6:4] == 3'd7, $sformatf("above top: STATUS %h, not cal_fail in band 7", rdata));
    repeat (1000) @(posedge refclk);
    check(lock === 1'b0 && rdata[3] == 1'b1, $sformatf("above top: lock %b, STATUS %h after 1000 cycles", lock, rdata));
    $display("above_top_cal_fail = %0d", rdata[3]);
  endtask

  initial begin
    bit locked;

    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("ref_period=%f", ref_period));
    if (!$value$plusargs("lock_limit=%f", lock_limit))
      check(1'b0, "no +lock_limit= given");
    check(ratio == 16 || ratio == 20 || ratio == 24 || ratio == 28, $sformatf("ratio %0d is not 16, 20, 24 or 28", ratio));
    div_strap = 2'(ratio / 4 - 4);

    // reset asserted by an edge at time zero, as the flops' asynchronous resets need
    rst_n = 1'b1;
    #1e-12 rst_n = 1'b0;
    watching = 1'b1;
    #(RELEASE) rst_n = 1'b1;
    released = $realtime;

    if (mode == "above_top")
      above_top_mode();
    else begin
      expect_lock("reset", released, locked);
      if (locked && mode == "modes") begin
        power_down_mode();
        bypass_mode();
        open_loop_mode();
      end else if (mode != "lock" && mode != "modes")
        check(1'b0, $sformatf("unknown mode '%s'", mode));
    end

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "adaslope_tb: %0d checks failed", failures);
    $finish(0);
  end

endmodule
