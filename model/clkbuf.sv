`timescale 1s/1fs

module adaslope_clkbuf_model (
  input  wire in, refclk, bypass,
  output wire out
);

  assign out = bypass ? refclk : in;

endmodule
