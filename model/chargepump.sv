`timescale 1s/1fs

// The pump hands the filter a Norton source, current into vc = current - conductance * vc,
// which changes only at pump events, so the filter can integrate exactly between them.
module adaslope_chargepump_model
  import adaslope_params::*;
(
  input  wire       up, dn, preset, slope,
  input  wire [2:0] trim,
  output real       current,
  output real       conductance
);

  real scale;

  // trim units of 1, 2 and 4 fins beside a base of 9, against 13 fins at code 4
  always @* scale = (9.0 + 1.0 * trim[0] + 2.0 * trim[1] + 4.0 * trim[2]) / 13.0;

  // I(vc) = I(PUMP_VC) + slope * (vc - PUMP_VC) for each switch that conducts, and preset
  // holds both mirrors off, so up and dn carry nothing while the tie is closed; slope raises
  // the tie's tap
  always @* begin
    current = PUMP_LEAK - PUMP_LEAK_SLOPE * PUMP_VC;
    conductance = -PUMP_LEAK_SLOPE;
    if (up && !preset) begin
      current += scale * (PUMP_UP - PUMP_UP_SLOPE * PUMP_VC);
      conductance += -scale * PUMP_UP_SLOPE;
    end
    if (dn && !preset) begin
      current -= scale * (PUMP_DN - PUMP_DN_SLOPE * PUMP_VC);
      conductance += scale * PUMP_DN_SLOPE;
    end
    if (preset && slope) begin
      current += PRESET_HIGH_V / PRESET_HIGH_R;
      conductance += 1.0 / PRESET_HIGH_R;
    end else if (preset) begin
      current += PRESET_V / PRESET_R;
      conductance += 1.0 / PRESET_R;
    end
  end

endmodule
