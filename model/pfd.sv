`timescale 1s/1fs

module adaslope_pfd_model
  import adaslope_params::*;
(
  input  wire refclk, fb, en,
  output reg  up = 1'b0,
  output reg  dn = 1'b0
);

  // dn sets PFD_DN_SKEW after fb, against up at the ref edge (up late when negative)
  localparam real UP_DELAY = PFD_DN_SKEW < 0.0 ? -PFD_DN_SKEW : 0.0;
  localparam real DN_DELAY = PFD_DN_SKEW > 0.0 ? PFD_DN_SKEW : 0.0;

  always @(posedge refclk) if (en) up <= #(UP_DELAY) 1'b1;
  always @(posedge fb) if (en) dn <= #(DN_DELAY) 1'b1;

  // both high starts the reset, each side clears after its own measured delay
  always @(posedge (up & dn)) begin
    up <= #(PFD_RESET_UP) 1'b0;
    dn <= #(PFD_RESET_DN) 1'b0;
  end

  // the reset is held while disabled
  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
  end

endmodule
