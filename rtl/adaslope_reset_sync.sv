`timescale 1ns / 1ps

module adaslope_reset_sync (
  input  wire clk,
  input  wire rst_n,
  output wire rst_sync_n
);

  // asserted at once, released on the second clock edge
  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stages <= 2'b00;
    else
      stages <= {stages[0], 1'b1};

  assign rst_sync_n = stages[1];

endmodule
