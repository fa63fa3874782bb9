`timescale 1ns / 1ps

module adaslope_sequencer #(
  parameter int WIDTH = 10
) (
  input  wire              clk,
  input  wire              rst_n,

  // control register
  input  wire              enable,
  input  wire              power_down,
  input  wire              bypass,
  input  wire              open_loop,
  input  wire              auto_recal,
  input  wire              nsel_change,
  input  wire              override,
  input  wire  [2:0]       override_band,
  input  wire              pump_manual,
  input  wire  [2:0]       pump_setting,

  // window counter
  output logic             window_start,
  output logic             window_back_to_back,
  output logic             window_clear,
  input  wire              window_counting,
  input  wire              window_done,
  input  wire  [WIDTH-1:0] window_count,

  // analog controls
  output logic             en,
  output logic             rstb,
  output logic             preset,
  output logic [2:0]       band,
  output logic [2:0]       trim,
  output logic             slope,

  // status
  output logic             lock,
  output logic             lost,
  output logic             cal_done,
  output logic             cal_fail
);

  localparam int BIAS_CYCLES   = 128;
  localparam int PRESET_CYCLES = 256;
  localparam int TARGET        = 64;
  localparam int RESET_TRIM    = 4;

  // the slope count: four windows at the preset tap, the tap raised by about 47 mV, a wait for
  // C1 to follow it through R, and four windows there
  localparam int SLOPE_WINDOWS = 4;
  localparam int SLOPE_WAIT    = 256;
  localparam int SLOPE_WIDTH   = $clog2(SLOPE_WINDOWS);

  // the timer holds the longest of the waits, whatever their lengths
  localparam int LONGEST      = (PRESET_CYCLES > BIAS_CYCLES) ? PRESET_CYCLES : BIAS_CYCLES;
  localparam int TIMER_CYCLES = (SLOPE_WAIT > LONGEST) ? SLOPE_WAIT : LONGEST;
  localparam int TIMER_WIDTH  = $clog2(TIMER_CYCLES);

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    PRESET,
    SEARCH,
    CLOSE,
    TRACK,
    FAIL,
    SLOPE
  } state_t;

  typedef enum logic [1:0] {
    LOW,
    RAISE,
    HIGH
  } slope_phase_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             trial;
  logic [1:0]             bit_index;
  logic                   final_count;
  logic                   neighbour;
  logic [2:0]             auto_trim;
  logic signed [11:0]     sum;
  slope_phase_t           slope_phase;
  logic [SLOPE_WIDTH-1:0] slope_window;
  logic signed [WIDTH+2:0] slope_sum;
  logic [1:0]             good;

  logic                   powered;
  logic                   running;
  logic [2:0]             decided;
  logic signed [11:0]     sum_next;
  logic                   sum_out;
  logic [WIDTH-1:0]       count_low;
  logic [WIDTH-1:0]       count_high;
  logic [2:0]             count_trim;
  logic                   too_slow;
  logic                   too_fast;
  logic signed [WIDTH+2:0] slope_next;
  logic [WIDTH+1:0]       slope_count;
  logic                   slope_counting;

  assign powered = enable && !power_down && !bypass;
  assign running = (state == SEARCH) || (state == SLOPE) || (state == CLOSE) || (state == TRACK)
                   || (state == FAIL);

  // range checks of the band under count and the trim of the slope count, generated from the
  // model's parameter files
  adaslope_tables #(.WIDTH(WIDTH)) tables (
    .band        (trial),
    .slope_count (slope_count),
    .count_low   (count_low),
    .count_high  (count_high),
    .trim        (count_trim)
  );

  // difference of the high and low sums, the last high window included; a ring that slowed
  // reads as no slope and gets the most current
  assign slope_next  = slope_sum + $signed({3'b000, window_count});
  assign slope_count = (slope_next > 0) ? slope_next[WIDTH+1:0] : '0;

  // a count under the band's low bound puts vc above the window, one over the high bound below it
  assign too_slow = window_count < count_low;
  assign too_fast = window_count > count_high;

  // search step: a count above the target clears the bit under test
  always_comb begin
    decided = trial;
    if (window_count > WIDTH'(TARGET))
      decided[bit_index] = 1'b0;
  end

  // lock detector: the sum is the phase walk of fb in whole cycles
  assign sum_next = sum + $signed({2'b00, window_count}) - 12'sd64;
  assign sum_out  = (sum_next >= 12'sd2) || (sum_next <= -12'sd2);

  assign slope_counting      = (state == SLOPE) && (slope_phase != RAISE);
  assign window_back_to_back = (state == CLOSE) || (state == TRACK) || slope_counting;
  assign window_clear        = !((state == SEARCH) || (state == CLOSE) || (state == TRACK) || slope_counting);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      trial        <= '0;
      bit_index    <= '0;
      final_count  <= 1'b0;
      neighbour    <= 1'b0;
      auto_trim    <= 3'(RESET_TRIM);
      sum          <= '0;
      good         <= '0;
      slope_phase  <= LOW;
      slope_window <= '0;
      slope_sum    <= '0;
      lock         <= 1'b0;
      lost         <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      window_start <= 1'b0;
    end else begin
      lost         <= 1'b0;
      window_start <= 1'b0;

      if (!powered) begin
        state    <= OFF;
        lock     <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;

      // a new ratio, open loop and auto recalibration all begin again at the preset
      end else if ((nsel_change && (state == PRESET || running))
                   || (open_loop && running)) begin
        state     <= PRESET;
        timer     <= TIMER_WIDTH'(PRESET_CYCLES - 1);
        lock      <= 1'b0;
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        auto_trim <= 3'(RESET_TRIM);

      end else begin
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= TIMER_WIDTH'(BIAS_CYCLES - 1);
          end

          BIAS:
            if (timer == 0) begin
              state <= PRESET;
              timer <= TIMER_WIDTH'(PRESET_CYCLES - 1);
            end else begin
              timer <= timer - 1'b1;
            end

          // open loop holds here with the tie on
          PRESET:
            if (timer != 0) begin
              timer <= timer - 1'b1;
            end else if (!open_loop) begin
              state        <= SEARCH;
              window_start <= 1'b1;
              cal_done     <= 1'b0;
              cal_fail     <= 1'b0;
              neighbour    <= 1'b0;
              auto_trim    <= 3'(RESET_TRIM);
              if (override) begin
                trial       <= override_band;
                final_count <= 1'b1;
              end else begin
                trial       <= 3'b100;
                bit_index   <= 2'd2;
                final_count <= 1'b0;
              end
            end

          SEARCH:
            if (window_done) begin
              if (!final_count) begin
                window_start <= 1'b1;
                if (bit_index == 0) begin
                  trial       <= decided;
                  final_count <= 1'b1;
                end else begin
                  trial     <= decided | (3'b001 << (bit_index - 1'b1));
                  bit_index <= bit_index - 1'b1;
                end
              // the final count: a band that fails toward a neighbour counts once more there,
              // and the band override holds its band
              end else if ((too_slow && trial != 3'd7 || too_fast && trial != 3'd0)
                           && !neighbour && !override) begin
                trial        <= too_slow ? trial + 3'd1 : trial - 3'd1;
                neighbour    <= 1'b1;
                window_start <= 1'b1;
              end else begin
                cal_done <= 1'b1;
                if (too_slow || too_fast) begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end else begin
                  state        <= SLOPE;
                  slope_phase  <= LOW;
                  slope_window <= '0;
                  slope_sum    <= '0;
                  window_start <= 1'b1;
                end
              end
            end

          // the low sum counts down and the high sum up, so slope_sum ends as their difference
          SLOPE:
            case (slope_phase)
              LOW:
                if (window_done) begin
                  slope_sum <= slope_sum - $signed({3'b000, window_count});
                  if (slope_window == SLOPE_WIDTH'(SLOPE_WINDOWS - 1)) begin
                    slope_phase  <= RAISE;
                    slope_window <= '0;
                    timer        <= TIMER_WIDTH'(SLOPE_WAIT - 1);
                  end else begin
                    slope_window <= slope_window + 1'b1;
                  end
                end
              RAISE:
                if (timer == 0) begin
                  slope_phase  <= HIGH;
                  window_start <= 1'b1;
                end else begin
                  timer <= timer - 1'b1;
                end
              default:
                if (window_done) begin
                  slope_sum <= slope_next;
                  if (slope_window == SLOPE_WIDTH'(SLOPE_WINDOWS - 1)) begin
                    state        <= CLOSE;
                    window_start <= 1'b1;
                    sum          <= '0;
                    good         <= '0;
                    auto_trim    <= count_trim;
                  end else begin
                    slope_window <= slope_window + 1'b1;
                  end
                end
            endcase

          CLOSE:
            if (window_counting)
              state <= TRACK;

          TRACK:
            if (window_done) begin
              if (sum_out) begin
                sum  <= '0;
                good <= '0;
                if (lock) begin
                  lock <= 1'b0;
                  lost <= 1'b1;
                  if (auto_recal) begin
                    state <= PRESET;
                    timer <= TIMER_WIDTH'(PRESET_CYCLES - 1);
                  end
                end
              end else begin
                sum <= sum_next;
                if (good == 2'd3)
                  lock <= 1'b1;
                else
                  good <= good + 1'b1;
              end
            end

          default: ;
        endcase
      end
    end

  // outputs from flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en     <= 1'b0;
      rstb   <= 1'b0;
      preset <= 1'b0;
      band   <= '0;
      trim   <= 3'(RESET_TRIM);
      slope  <= 1'b0;
    end else begin
      en     <= (state != OFF);
      rstb   <= running;
      preset <= (state == PRESET) || (state == SEARCH) || (state == SLOPE) || (state == FAIL);
      slope  <= (state == SLOPE) && (slope_phase != LOW);
      band   <= override ? override_band : trial;
      trim   <= pump_manual ? pump_setting : auto_trim;
    end

endmodule
