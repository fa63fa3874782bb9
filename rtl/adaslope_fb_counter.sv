`timescale 1ns / 1ps

module adaslope_fb_counter #(
  parameter int WIDTH = 10
) (
  input  wire             fb,
  input  wire             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             rst_fb_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  adaslope_reset_sync reset_sync (
    .clk        (fb),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fb_n)
  );

  assign binary_next = binary + 1'b1;

  // gray value straight from a flop, so the reference domain never samples a glitch
  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

endmodule
