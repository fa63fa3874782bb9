`timescale 1s/1fs

// R in series with C1, C2 across, fed by the pump's Norton source (current, conductance):
//   C2 dvc/dt = current - conductance * vc - (vc - v1) / R
//   C1 dv1/dt = (vc - v1) / R
// The state is advanced exactly, x(t) = exp(A t) x0 + integral of exp(A s) b, at every
// change of the source and at least every TICK for the oscillator that reads vc.
module adaslope_loopfilter_model
  import adaslope_params::*;
#(
  parameter real VC_START = 0.0,
  parameter real TICK = 100e-12
) (
  input  real current,
  input  real conductance,
  output real vc
);

  real v1 = VC_START;
  real held_current = 0.0;
  real held_conductance = 0.0;
  real last = 0.0;

  initial vc = VC_START;

  // phi(lambda) = (exp(lambda t) - 1) / lambda, with its limit t at lambda = 0
  function automatic real phi(input real lambda, input real t);
    if ((lambda * t) * (lambda * t) < 1e-16) return t * (1.0 + 0.5 * lambda * t);
    return ($exp(lambda * t) - 1.0) / lambda;
  endfunction

  task automatic advance;
    real t, a11, a12, a21, a22, b1, half, root, l1, l2, e1, e2, p1, p2, vc_next, v1_next;
    t = $realtime - last;
    last = $realtime;
    if (t > 0.0) begin
      a11 = -(held_conductance + 1.0 / FILTER_R) / FILTER_C2;
      a12 = 1.0 / (FILTER_R * FILTER_C2);
      a21 = 1.0 / (FILTER_R * FILTER_C1);
      a22 = -1.0 / (FILTER_R * FILTER_C1);
      b1 = held_current / FILTER_C2;

      // real eigenvalues of an RC network, l2 from the product to keep it exact near zero
      half = 0.5 * (a11 + a22);
      root = $sqrt(half * half - (a11 * a22 - a12 * a21));
      l1 = half - root;
      l2 = (a11 * a22 - a12 * a21) / l1;
      e1 = $exp(l1 * t);
      e2 = $exp(l2 * t);
      p1 = phi(l1, t);
      p2 = phi(l2, t);

      // Sylvester's formula on the 2x2 system
      vc_next = (e1 * ((a11 - l2) * vc + a12 * v1) - e2 * ((a11 - l1) * vc + a12 * v1)
                 + b1 * (p1 * (a11 - l2) - p2 * (a11 - l1))) / (l1 - l2);
      v1_next = (e1 * (a21 * vc + (a22 - l2) * v1) - e2 * (a21 * vc + (a22 - l1) * v1)
                 + b1 * a21 * (p1 - p2)) / (l1 - l2);
      vc = vc_next;
      v1 = v1_next;
    end
  endtask

  always @(current, conductance) begin
    advance();
    held_current = current;
    held_conductance = conductance;
  end

  always #(TICK) advance();

  always @(vc)
    assert (vc > -0.05 && vc < VDD + 0.05)
      else $error("loopfilter: vc = %.4f V is outside the rails at %.4g s", vc, $realtime);

endmodule
