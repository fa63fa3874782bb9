`timescale 1s/1fs

// Start of the model around the controller: vc from VC_START, reset released at RELEASE,
// the divide ratio from the strap pins. Prints the lock flag's changes, the final search
// count and the status, and stops HOLD after lock or at STOP.
module lock_tb;

  parameter real HOLD = 2e-6;
  parameter real STOP = 20e-6;

  `include "controller_and_model.svh"

  always @(preset) $display("preset %0d %.15e %.6f", preset, $realtime, vc);

  initial begin
    fork
      begin
        @(posedge lock);
        #(HOLD);
      end
      #(STOP);
    join_any
    $display("vc_end_v = %.6f", vc);
    $display("lock_end = %0d", lock);
    $display("end = %.15e", $realtime);
    $finish;
  end

endmodule
