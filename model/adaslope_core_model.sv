`timescale 1s/1fs

module adaslope_core_model #(
  parameter real VC_START = 0.0
) (
  input  wire refclk, en, rstb, preset, slope,
  input  wire band0, band1, band2, nsel0, nsel1, trim0, trim1, trim2, bypass,
  output real vc,
  output wire fb, out,
  output real supply
);

  wire up, dn, ring, half, quarter;
  real current, conductance;

  // phase detector, pump and filter
  adaslope_pfd_model pfd (.refclk(refclk), .fb(fb), .en(en), .up(up), .dn(dn));
  adaslope_chargepump_model pump (
    .up(up), .dn(dn), .preset(preset), .slope(slope), .trim({trim2, trim1, trim0}),
    .current(current), .conductance(conductance)
  );
  adaslope_loopfilter_model #(.VC_START(VC_START)) filter (
    .current(current), .conductance(conductance), .vc(vc)
  );

  // oscillator and output
  adaslope_oscillator_model oscillator (.en(en), .band({band2, band1, band0}), .vc(vc), .ring(ring), .supply(supply));
  adaslope_clkbuf_model buffer (.in(ring), .refclk(refclk), .bypass(bypass), .en(en), .out(out));

  // feedback divider
  adaslope_div2_model first (.clk(ring), .q(half));
  adaslope_div2_model second (.clk(half), .q(quarter));
  adaslope_divm_model counter (.clk(quarter), .rstb(rstb), .nsel({nsel1, nsel0}), .out(fb));

endmodule
