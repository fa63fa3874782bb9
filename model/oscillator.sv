`timescale 1s/1fs

// Bias, V-I converter and ring: f = gain_b * (vc - knee_b) + F_MIN above the knee, F_MIN below it.
// The phase (in ring cycles) is integrated at the frequency of the moment, looked at again
// at least every POLL, and the ring toggles at each half cycle.
module adaslope_oscillator_model
  import adaslope_params::*;
#(
  parameter real POLL = 100e-12,
  parameter real WINDOW_BOTTOM = 0.25
) (
  input  wire       en,
  input  wire [2:0] band,
  input  real       vc,
  output reg        ring = 1'b0,
  output real       supply = 0.0
);

  real frequency = 0.0;
  real phase = 0.0;
  real remaining;

  function automatic real line(input integer code, input real control);
    real over;
    over = control - band_knee(code);
    return band_gain(code) * (over > 0.0 ? over : 0.0) + F_MIN;
  endfunction

  // the ring stops low while disabled
  always begin
    if (!en) begin
      ring = 1'b0;
      phase = 0.0;
      frequency = 0.0;
      supply = 0.0;
      @(posedge en);
    end
    frequency = line(int'(band), vc);
    supply = OSC_SUPPLY + OSC_SUPPLY_PER_HZ * frequency;

    // the ring must run everywhere in the control window
    assert (frequency > 0.0 || vc < WINDOW_BOTTOM)
      else $error("oscillator: stopped at vc = %.4f V in band %0d", vc, band);

    remaining = frequency > 0.0 ? (0.5 - phase) / frequency : POLL + 1.0;
    if (remaining <= POLL) begin
      #(remaining);
      phase = 0.0;
      ring = en ? ~ring : 1'b0;
    end else begin
      #(POLL);
      phase += frequency * POLL;
    end
  end

endmodule
