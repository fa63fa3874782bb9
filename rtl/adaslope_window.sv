`timescale 1ns / 1ps

module adaslope_window #(
  parameter int WIDTH   = 10,
  parameter int SETTLE  = 16,
  parameter int LENGTH  = 64,
  parameter int TIMEOUT = 16
) (
  input  wire              clk,
  input  wire              rst_n,
  input  wire              start,
  input  wire              back_to_back,
  input  wire              clear,
  input  wire  [WIDTH-1:0] edges,
  output logic             counting,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    OPEN
  } phase_t;

  phase_t           phase;
  logic [5:0]       timer;
  logic [WIDTH-1:0] opened;
  logic [WIDTH-1:0] closed;
  logic [WIDTH-1:0] raw;
  logic             checking;
  logic [3:0]       check_timer;

  assign counting = (phase == OPEN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      opened      <= '0;
      closed      <= '0;
      raw         <= '0;
      checking    <= 1'b0;
      check_timer <= '0;
      done        <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase    <= WAIT;
        timer    <= 6'(SETTLE - 1);
        checking <= 1'b0;
      end else if (clear) begin
        phase    <= IDLE;
        checking <= 1'b0;
      end else begin

        // settle, then one window or a train of windows
        case (phase)
          WAIT:
            if (timer == 0) begin
              phase  <= OPEN;
              timer  <= 6'(LENGTH - 1);
              opened <= edges;
            end else begin
              timer <= timer - 1'b1;
            end
          OPEN:
            if (timer == 0) begin
              raw         <= edges - opened;
              closed      <= edges;
              checking    <= 1'b1;
              check_timer <= 4'(TIMEOUT - 1);
              if (back_to_back) begin
                timer  <= 6'(LENGTH - 1);
                opened <= edges;
              end else begin
                phase <= IDLE;
              end
            end else begin
              timer <= timer - 1'b1;
            end
          default: ;
        endcase

        // a count that has stopped moving means a stopped ring, so the window reads zero
        if (checking) begin
          if (check_timer == 0) begin
            checking <= 1'b0;
            done     <= 1'b1;
            count    <= (edges == closed) ? '0 : raw;
          end else begin
            check_timer <= check_timer - 1'b1;
          end
        end
      end
    end

endmodule
