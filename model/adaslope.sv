`timescale 1s/1fs

module adaslope #(
  parameter real VC_START = 0.0
) (
  input  wire       refclk,
  input  wire       rst_n,
  input  wire [1:0] div_strap,
  input  wire [3:0] addr,
  input  wire [7:0] wdata,
  input  wire       we,
  output wire [7:0] rdata,
  output wire       clkout,
  output wire       lock,
  output real       vc,
  output real       idd
);

  wire       fb, en, rstb, preset, slope, bypass;
  wire [2:0] band, trim;
  wire [1:0] nsel;

  adaslope_ctrl control (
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

  adaslope_core_model #(.VC_START(VC_START)) core (
    .refclk (refclk),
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
    .fb     (fb),
    .out    (clkout),
    .supply (idd)
  );

  // a package compiled ahead of the model without the chooser has no name of its own
`ifndef ADASLOPE_CHOICE
`define ADASLOPE_CHOICE "compiled ahead"
`endif
  initial $display("adaslope model: parameters of %s (%s, %.3f V)", `ADASLOPE_CHOICE, adaslope_params::CORNER, adaslope_params::VDD);

endmodule
