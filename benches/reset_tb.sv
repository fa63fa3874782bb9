`timescale 1ns / 1ps

module reset_tb;

  localparam int PORTS = 10;

  logic       refclk = 1'b0;
  logic       running = 1'b1;
  logic       fb = 1'b0;
  logic       fb_running = 1'b0;
  logic       rst_n;
  logic [1:0] div_strap = 2'd2;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  wire  [7:0] rdata;
  wire        en, rstb, preset, slope, bypass, lock;
  wire  [2:0] band;
  wire  [1:0] nsel;
  wire  [2:0] trim;

  logic [PORTS-1:0] unknown = '0;
  int               samples = 0;
  int               failures = 0;

  always #2.0 if (running) refclk = !refclk;
  always #0.7 if (fb_running) fb = !fb;

  adaslope_ctrl dut (
    .refclk    (refclk),
    .rst_n     (rst_n),
    .div_strap (div_strap),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .fb        (fb),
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

  // every output port, rdata at every address
  task automatic sample();
    for (int address = 0; address < 16; address++) begin
      addr = 4'(address);
      #0.01;
      if ($isunknown(rdata)) unknown[0] = 1'b1;
    end
    addr = 4'd0;
    if ($isunknown(en))     unknown[1] = 1'b1;
    if ($isunknown(rstb))   unknown[2] = 1'b1;
    if ($isunknown(preset)) unknown[3] = 1'b1;
    if ($isunknown(band))   unknown[4] = 1'b1;
    if ($isunknown(nsel))   unknown[5] = 1'b1;
    if ($isunknown(trim))   unknown[6] = 1'b1;
    if ($isunknown(bypass)) unknown[7] = 1'b1;
    if ($isunknown(lock))   unknown[8] = 1'b1;
    if ($isunknown(slope))  unknown[9] = 1'b1;
    samples++;
  endtask

  initial begin
    // assertion with the clock running and fb still
    #1.3 rst_n = 1'b0;
    #0.1 sample();
    repeat (8) begin
      @(negedge refclk);
      sample();
    end

    // release, then BIAS, PRESET and SEARCH with fb running part of the time
    @(posedge refclk);
    #1.0 rst_n = 1'b1;
    repeat (1200) begin
      @(negedge refclk);
      sample();
    end
    fb_running = 1'b1;
    repeat (600) begin
      @(negedge refclk);
      sample();
    end

    // assertion with both clocks stopped must still clear every flop
    running    = 1'b0;
    fb_running = 1'b0;
    #10 rst_n = 1'b0;
    #1 sample();
    if (en !== 1'b0 || rstb !== 1'b0 || preset !== 1'b0 || lock !== 1'b0 || bypass !== 1'b0 || band !== 3'd0) begin
      failures++;
      $display("failed: outputs not at reset values with the clocks stopped");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("checks_failed = %0d", failures);
    $display("finished = 1");
    $finish(0);
  end

endmodule
