`timescale 1s/1fs

// Start of the model around the controller as in lock_tb, then a temperature change while locked.
// The parameter package carries the oscillator's cold and hot fits and a blend weight, heat,
// which is 0 at the cold fit and 1 at the hot fit. SETTLE after lock, heat ramps from 0 to 1
// over RAMP in reference-cycle steps (a step if RAMP is 0) and is held for DWELL.
module temperature_tb;

  import adaslope_params::*;

  parameter real SETTLE = 2e-6;
  parameter real RAMP = 4e-6;
  parameter real DWELL = 4e-6;
  parameter real STOP = 20e-6;

  `include "controller_and_model.svh"

  reg heating = 1'b0;
  integer drops = 0;
  real vc_low = 1.0e9;
  real vc_high = -1.0e9;

  always @(negedge lock) if (heating) drops = drops + 1;

  // vc range while heating, taken at the reference edge
  always @(posedge refclk) if (heating) begin
    if (vc < vc_low) vc_low = vc;
    if (vc > vc_high) vc_high = vc;
  end

  task automatic heat_up;
    integer steps, step;
    steps = RAMP > 0.0 ? $rtoi(RAMP / REF_PERIOD + 0.5) : 0;
    $display("heat_start = %.15e", $realtime);
    $display("vc_start_v = %.6f", vc);
    $display("band_start = %0d", status[6:4]);
    heating = 1'b1;
    for (step = 1; step <= steps; step = step + 1) begin
      @(posedge refclk);
      heat = real'(step) / steps;
    end
    heat = 1.0;
    #(DWELL);
    heating = 1'b0;
    $display("heat_end = %.15e", $realtime);
    $display("heat = %.6f", heat);
    $display("vc_end_v = %.6f", vc);
    $display("vc_low_v = %.6f", vc_low);
    $display("vc_high_v = %.6f", vc_high);
    $display("lock_drops = %0d", drops);
    $display("lock_lost = %0d", status[1]);
    $display("band_end = %0d", status[6:4]);
  endtask

  initial begin
    fork
      begin
        @(posedge lock);
        #(SETTLE);
        heat_up();
      end
      #(STOP);
    join_any
    $display("lock_end = %0d", lock);
    $display("end = %.15e", $realtime);
    $finish;
  end

endmodule
