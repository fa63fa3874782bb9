`timescale 1s/1fs

// Start of the model around the controller as in lock_tb. Writes the release time and then one line
// a reference cycle to +trace=FILE (time, vc, sequencer state, band, preset and slope pins, lock,
// the end of a count window and the ring frequency), and stops HOLD after lock or at STOP.
module trace_tb;

  parameter real HOLD = 0.5e-6;
  parameter real STOP = 20e-6;

  `include "controller_and_model.svh"

  integer trace;
  string path;

  initial
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      $fdisplay(trace, "release %.15e", RELEASE);
    end else begin
      $display("trace_tb: no +trace=FILE given");
      $finish;
    end

  // sampled half a cycle after the controller's edge, when its flops have settled, and from the
  // release time rather than from rst_n, which changes on a falling edge
  always @(negedge refclk)
    if ($realtime >= RELEASE)
      $fdisplay(trace, "cycle %.15e %.6f %s %0d %b %b %b %b %.6e", $realtime, vc, control.sequencer.state.name(),
               band, preset, slope, lock, control.window_done, core.oscillator.frequency);

  initial begin
    fork
      begin
        @(posedge lock);
        #(HOLD);
      end
      #(STOP);
    join_any
    $fdisplay(trace, "end %.15e %.6f", $realtime, vc);
    $fclose(trace);
    $finish;
  end

endmodule
