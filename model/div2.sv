`timescale 1s/1fs

module adaslope_div2_model (
  input  wire clk,
  output reg  q = 1'b0
);

  always @(posedge clk) q <= ~q;

endmodule
