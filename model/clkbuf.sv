`timescale 1s/1fs

module adaslope_clkbuf_model #(
  parameter real SETTLE = 20e-9
) (
  input  wire in, refclk, bypass, en,
  output wire out
);

  wire running = en && !bypass;
  realtime released = 0.0, last_rise = 0.0, period = 0.0;
  reg settled = 1'b0, corrected = 1'b0;

  // the corrector holds its reset state, so out follows in until it has settled
  always @(posedge running) released = $realtime;
  always @(negedge running) settled = 1'b0;

  always @(posedge in) begin
    if (last_rise > 0.0) period = $realtime - last_rise;
    last_rise = $realtime;
    settled = running && ($realtime - released >= SETTLE) && period > 0.0;
    corrected = 1'b1;
    if (period > 0.0) corrected <= #(period / 2) 1'b0;
  end

  assign out = bypass ? refclk : (settled ? corrected : in);

endmodule
