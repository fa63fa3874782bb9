`timescale 1s/1fs

// Divides by 4 + nsel. The reset state puts the first rising output on the second clock
// edge after rstb rises, as the transistor counter does. The chain's delay from the ring
// edge is placed on the output.
module adaslope_divm_model
  import adaslope_params::*;
(
  input  wire       clk, rstb,
  input  wire [1:0] nsel,
  output wire       out
);

  wire integer ratio = 4 + int'(nsel);
  integer state = 0;
  reg count = 1'b0;

  always @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      state <= 0;
      count <= 1'b0;
    end else begin
      state <= (state + 1) % ratio;
      if ((state + 1) % ratio == 2) count <= 1'b1;
      if ((state + 1) % ratio == (2 + ratio / 2) % ratio) count <= 1'b0;
    end
  end

  assign #(DIVIDER_DELAY) out = count;

endmodule
