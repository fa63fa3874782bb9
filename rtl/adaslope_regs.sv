`timescale 1ns / 1ps

module adaslope_regs (
  input  wire        clk,
  input  wire        rst_n,
  input  wire  [1:0] div_strap,
  input  wire  [3:0] addr,
  input  wire  [7:0] wdata,
  input  wire        we,
  output logic [7:0] rdata,

  // status from the sequencer
  input  wire        lock,
  input  wire        lost,
  input  wire        cal_done,
  input  wire        cal_fail,
  input  wire  [2:0] band_in_use,
  input  wire  [2:0] trim_in_use,

  // fields
  output logic       enable,
  output logic       power_down,
  output logic       bypass,
  output logic       open_loop,
  output logic       auto_recal,
  output logic [1:0] nsel,
  output logic       nsel_change,
  output logic       override,
  output logic [2:0] override_band,
  output logic       pump_manual,
  output logic [2:0] pump_setting
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] DIV    = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] PUMP   = 4'd3;
  localparam logic [3:0] STATUS = 4'd4;

  logic [1:0] nsel_stored;
  logic       strap_loaded;
  logic       lock_lost;

  // DIV reads the strap pins until its flops hold the same value, so nsel never glitches
  assign nsel        = strap_loaded ? nsel_stored : div_strap;
  assign nsel_change = we && (addr == DIV) && strap_loaded && (wdata[1:0] != nsel_stored);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      power_down    <= 1'b0;
      bypass        <= 1'b0;
      open_loop     <= 1'b0;
      auto_recal    <= 1'b0;
      nsel_stored   <= 2'd0;
      strap_loaded  <= 1'b0;
      override      <= 1'b0;
      override_band <= 3'd0;
      pump_manual   <= 1'b0;
      pump_setting  <= 3'd4;
      lock_lost     <= 1'b0;
    end else begin
      if (!strap_loaded) begin
        nsel_stored  <= div_strap;
        strap_loaded <= (nsel_stored == div_strap);
      end

      if (we) begin
        case (addr)
          CTRL: {auto_recal, open_loop, bypass, power_down, enable} <= wdata[4:0];
          DIV:  if (strap_loaded) nsel_stored <= wdata[1:0];
          BAND: {override, override_band} <= {wdata[7], wdata[2:0]};
          PUMP: {pump_manual, pump_setting} <= {wdata[7], wdata[2:0]};
          default: ;
        endcase
      end

      // sticky, write one to clear, a new loss wins
      if (lost)
        lock_lost <= 1'b1;
      else if (we && addr == STATUS && wdata[1])
        lock_lost <= 1'b0;
    end

  always_comb
    case (addr)
      CTRL:    rdata = {3'b000, auto_recal, open_loop, bypass, power_down, enable};
      DIV:     rdata = {6'b000000, nsel};
      BAND:    rdata = {override, 4'b0000, override_band};
      PUMP:    rdata = {pump_manual, trim_in_use, 1'b0, pump_setting};
      STATUS:  rdata = {1'b0, band_in_use, cal_fail, cal_done, lock_lost, lock};
      default: rdata = 8'h00;
    endcase

endmodule
