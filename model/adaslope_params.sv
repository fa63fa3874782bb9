// one define chooses the corner's package, and tt is taken when none is given
`ifdef ADASLOPE_SS
`define ADASLOPE_CHOICE "ss"
`include "params/ss.sv"
`elsif ADASLOPE_FF
`define ADASLOPE_CHOICE "ff"
`include "params/ff.sv"
`elsif ADASLOPE_SLOW_COLD
`define ADASLOPE_CHOICE "slow_cold"
`include "params/crossings/slow_cold.sv"
`elsif ADASLOPE_FAST_HOT
`define ADASLOPE_CHOICE "fast_hot"
`include "params/crossings/fast_hot.sv"
`elsif ADASLOPE_PASSIVES_HIGH
`define ADASLOPE_CHOICE "passives_high"
`include "params/crossings/passives_high.sv"
`elsif ADASLOPE_PASSIVES_LOW
`define ADASLOPE_CHOICE "passives_low"
`include "params/crossings/passives_low.sv"
`else
`define ADASLOPE_CHOICE "tt"
`include "params/tt.sv"
`endif
