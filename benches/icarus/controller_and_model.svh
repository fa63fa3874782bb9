  parameter integer NSEL = 3;
  parameter real VC_START = 0.0;
  parameter real REF_PERIOD = 4e-9;
  parameter real RELEASE = 100e-9;

  localparam [1:0] STRAP = NSEL;

  reg refclk = 1'b0;
  reg rst_n;
  wire fb, out, en, rstb, preset, slope, bypass, lock;
  wire [2:0] band, trim;
  wire [1:0] nsel;
  wire [7:0] status;
  real vc;

  adaslope_ctrl control (
    .refclk(refclk), .rst_n(rst_n), .div_strap(STRAP),
    .addr(4'd4), .wdata(8'd0), .we(1'b0), .rdata(status),
    .fb(fb), .en(en), .rstb(rstb), .preset(preset), .slope(slope), .band(band), .nsel(nsel),
    .trim(trim), .bypass(bypass), .lock(lock)
  );

  adaslope_core_model #(.VC_START(VC_START)) core (
    .refclk(refclk), .en(en), .rstb(rstb), .preset(preset), .slope(slope),
    .band0(band[0]), .band1(band[1]), .band2(band[2]),
    .nsel0(nsel[0]), .nsel1(nsel[1]),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .bypass(bypass),
    .vc(vc), .fb(fb), .out(out)
  );

  always #(REF_PERIOD / 2) refclk = ~refclk;

  // reset asserted by an edge at time zero, as the flops' asynchronous resets need
  initial begin
    rst_n = 1'b0;
    $display("release = %.15e", RELEASE);
    #(RELEASE) rst_n = 1'b1;
  end

  always @(lock) $display("lock %0d %.15e %.6f", lock, $realtime, vc);

  // the controller's own window count at the end of the search
  always @(posedge status[2]) begin
    $display("final_count = %0d", control.window_count);
    $display("cal_fail = %0d", status[3]);
    $display("band = %0d", status[6:4]);
    $display("vc_cal_v = %.6f", vc);
  end

  // the slope count ends as the tie opens, and the trim output follows with it
  always @(negedge preset)
    if (rstb === 1'b1) begin
      @(negedge refclk);
      $display("slope_count = %0d", control.sequencer.slope_sum);
      $display("trim = %0d", trim);
    end
