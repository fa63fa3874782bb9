`timescale 1ns / 1ps

module adaslope_ctrl (
  input  wire       refclk,
  input  wire       rst_n,
  input  wire [1:0] div_strap,
  input  wire [3:0] addr,
  input  wire [7:0] wdata,
  input  wire       we,
  output wire [7:0] rdata,
  input  wire       fb,
  output wire       en,
  output wire       rstb,
  output wire       preset,
  output wire       slope,
  output wire [2:0] band,
  output wire [1:0] nsel,
  output wire [2:0] trim,
  output wire       bypass,
  output wire       lock
);

  localparam int WIDTH = 10;

  logic             rst_ref_n;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] edges;

  logic             enable;
  logic             power_down;
  logic             bypass_field;
  logic             open_loop;
  logic             auto_recal;
  logic             nsel_change;
  logic             override;
  logic [2:0]       override_band;
  logic             pump_manual;
  logic [2:0]       pump_setting;

  logic             window_start;
  logic             window_back_to_back;
  logic             window_clear;
  logic             window_counting;
  logic             window_done;
  logic [WIDTH-1:0] window_count;

  logic             lost;
  logic             cal_done;
  logic             cal_fail;
  logic             bypass_out;

  adaslope_reset_sync reset_sync (
    .clk        (refclk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ref_n)
  );

  // feedback edge count
  adaslope_fb_counter #(.WIDTH(WIDTH)) fb_counter (
    .fb    (fb),
    .rst_n (rst_n),
    .gray  (gray)
  );

  adaslope_count_sync #(.WIDTH(WIDTH)) count_sync (
    .clk   (refclk),
    .rst_n (rst_ref_n),
    .gray  (gray),
    .edges (edges)
  );

  adaslope_window #(.WIDTH(WIDTH)) window (
    .clk          (refclk),
    .rst_n        (rst_ref_n),
    .start        (window_start),
    .back_to_back (window_back_to_back),
    .clear        (window_clear),
    .edges        (edges),
    .counting     (window_counting),
    .done         (window_done),
    .count        (window_count)
  );

  // sequencer and registers
  adaslope_sequencer #(.WIDTH(WIDTH)) sequencer (
    .clk                 (refclk),
    .rst_n               (rst_ref_n),
    .enable              (enable),
    .power_down          (power_down),
    .bypass              (bypass_field),
    .open_loop           (open_loop),
    .auto_recal          (auto_recal),
    .nsel_change         (nsel_change),
    .override            (override),
    .override_band       (override_band),
    .pump_manual         (pump_manual),
    .pump_setting        (pump_setting),
    .window_start        (window_start),
    .window_back_to_back (window_back_to_back),
    .window_clear        (window_clear),
    .window_counting     (window_counting),
    .window_done         (window_done),
    .window_count        (window_count),
    .en                  (en),
    .rstb                (rstb),
    .preset              (preset),
    .band                (band),
    .trim                (trim),
    .slope               (slope),
    .lock                (lock),
    .lost                (lost),
    .cal_done            (cal_done),
    .cal_fail            (cal_fail)
  );

  adaslope_regs regs (
    .clk           (refclk),
    .rst_n         (rst_ref_n),
    .div_strap     (div_strap),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .lock          (lock),
    .lost          (lost),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .band_in_use   (band),
    .trim_in_use   (trim),
    .enable        (enable),
    .power_down    (power_down),
    .bypass        (bypass_field),
    .open_loop     (open_loop),
    .auto_recal    (auto_recal),
    .nsel          (nsel),
    .nsel_change   (nsel_change),
    .override      (override),
    .override_band (override_band),
    .pump_manual   (pump_manual),
    .pump_setting  (pump_setting)
  );

  // power-down keeps the reference off the output too
  always_ff @(posedge refclk or negedge rst_ref_n)
    if (!rst_ref_n)
      bypass_out <= 1'b0;
    else
      bypass_out <= bypass_field && !power_down;

  assign bypass = bypass_out;

endmodule
