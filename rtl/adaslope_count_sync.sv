`timescale 1ns / 1ps

module adaslope_count_sync #(
  parameter int WIDTH = 10
) (
  input  wire              clk,
  input  wire              rst_n,
  input  wire  [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] capture;
  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] stable;
  logic [WIDTH-1:0] binary;

  // In lock every fb edge lands on a rising reference edge, so the count is captured on the
  // falling edge, half a period away. Sampled on the rising edge, a window could read 63 or 65
  // and a slip of two cycles could read as one.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      capture <= '0;
    else
      capture <= gray;

  // gray bus crosses from the fb domain, only one bit moves per fb edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
      edges  <= '0;
    end else begin
      meta   <= capture;
      stable <= meta;
      edges  <= binary;
    end

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign binary[i] = ^(stable >> i);
  end

endmodule
