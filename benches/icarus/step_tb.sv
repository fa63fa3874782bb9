`timescale 1s/1fs

// Closed loop from a preset vc with the band and pump trim fixed, the reference first rising at REF_DELAY
// (none if REF_DELAY is negative). Writes every ref and fb rising edge to +edges=FILE.
module step_tb;

  parameter real VC_START = 0.35;
  parameter integer BAND = 3;
  parameter integer NSEL = 3;
  parameter integer TRIM = 4;
  parameter real REF_DELAY = -1.0;
  parameter real REF_PERIOD = 4e-9;
  parameter real RELEASE = 2e-9;
  parameter real STOP = 800e-9;

  reg refclk = 1'b0;
  reg rstb = 1'b0;
  wire fb, out;
  real vc;
  integer edges;
  string path;

  localparam [2:0] CODE = BAND;
  localparam [1:0] SELECT = NSEL;
  localparam [2:0] PUMP = TRIM;

  adaslope_core_model #(.VC_START(VC_START)) core (
    .refclk(refclk), .en(1'b1), .rstb(rstb), .preset(1'b0), .slope(1'b0),
    .band0(CODE[0]), .band1(CODE[1]), .band2(CODE[2]),
    .nsel0(SELECT[0]), .nsel1(SELECT[1]),
    .trim0(PUMP[0]), .trim1(PUMP[1]), .trim2(PUMP[2]), .bypass(1'b0),
    .vc(vc), .fb(fb), .out(out)
  );

  initial begin
    if (!$value$plusargs("edges=%s", path)) begin
      $display("step_tb: no +edges=FILE given");
      $finish;
    end
    edges = $fopen(path, "w");
    #(RELEASE) rstb = 1'b1;
  end

  initial if (REF_DELAY >= 0.0) begin
    #(REF_DELAY) refclk = 1'b1;
    forever #(REF_PERIOD / 2) refclk = ~refclk;
  end

  always @(posedge refclk) $fdisplay(edges, "ref %.15e %.6f", $realtime, vc);
  always @(posedge fb) $fdisplay(edges, "fb %.15e %.6f", $realtime, vc);

  initial begin
    #(STOP);
    $fdisplay(edges, "end %.15e %.6f", $realtime, vc);
    $fclose(edges);
    $finish;
  end

endmodule
