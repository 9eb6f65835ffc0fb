`timescale 1ns / 1ps

module band_search #(
  parameter int TRIAL_CYCLES  = 32,
  parameter int CHOICE_CYCLES = 64,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic [7:0] count_gray,
  output logic [4:0] band,
  output logic       busy,
  output logic       done
);

  // A band is kept when fb counted at least as many falling edges as there were
  // reference cycles in the window, so the ring runs at or above N times the
  // reference. A higher band is slower. The search finds the slowest band that
  // is still fast enough. A short window can misjudge a band within one count
  // of the target, so the found band is measured again over a longer window,
  // then the neighbour on the other side of the target, and the one nearer
  // the target is kept, because its lock code lies nearer mid code.
  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, DECIDE} state_t;

  localparam int WIDTH = $clog2(CHOICE_CYCLES + SETTLE_CYCLES + 1);

  state_t           state;
  logic [7:0]       gray_sync;
  logic [7:0]       count;
  logic [7:0]       count_start;
  logic [7:0]       count_end;
  logic [7:0]       edges;
  logic [WIDTH-1:0] timer;
  logic [2:0]       trial;
  logic [4:0]       found;
  logic [7:0]       error_found;
  logic [7:0]       target;
  logic [7:0]       distance;
  logic [4:0]       kept;

  synchroniser #(.WIDTH(8)) count_sync (
    .clock   (clock),
    .reset_n (reset_n),
    .in      (count_gray),
    .out     (gray_sync)
  );

  function automatic logic [7:0] binary(input logic [7:0] gray);
    binary[7] = gray[7];
    for (int k = 6; k >= 0; k--)
      binary[k] = binary[k+1] ^ gray[k];
  endfunction

  assign count = binary(gray_sync);

  // trials 0 to 4 set band bits 4 to 0, trial 5 measures the found band and
  // trial 6 its neighbour
  assign edges    = count_end - count_start;
  assign target   = trial < 3'd5 ? 8'(TRIAL_CYCLES) : 8'(CHOICE_CYCLES);
  assign distance = edges >= target ? edges - target : target - edges;

  // keep the trial bit while the ring is fast enough
  assign kept = edges >= target ? band : found;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      band         <= 5'd16;
      busy         <= 1'b0;
      done         <= 1'b0;
      timer        <= '0;
      trial        <= '0;
      found        <= '0;
      count_start  <= '0;
      count_end    <= '0;
      error_found  <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        // The result is held for one edge with done, then the first trial
        // band is shown again, so that a new search starts from it together
        // with its N.
        IDLE: begin
          band <= 5'd16;
          if (start) begin
            state <= SETTLE;
            busy  <= 1'b1;
            trial <= '0;
            found <= '0;
            timer <= WIDTH'(SETTLE_CYCLES - 1);
          end
        end

        SETTLE:
          if (timer == '0) begin
            state       <= WINDOW;
            count_start <= count;
            timer       <= trial < 3'd5 ? WIDTH'(TRIAL_CYCLES - 1) : WIDTH'(CHOICE_CYCLES - 1);
          end else begin
            timer <= timer - 1'b1;
          end

        // both samples have the same synchroniser delay
        WINDOW:
          if (timer == '0) begin
            state     <= DECIDE;
            count_end <= count;
          end else begin
            timer <= timer - 1'b1;
          end

        DECIDE: begin
          timer <= WIDTH'(SETTLE_CYCLES - 1);
          state <= SETTLE;
          if (trial < 3'd5) begin
            found <= kept;
            if (trial == 3'd4)
              band <= kept;
            else
              band <= kept | (5'd8 >> trial);
          end else if (trial == 3'd5) begin
            // the neighbour on the other side of the target, if there is one
            error_found <= distance;
            if (edges >= target && found != 5'd31) begin
              band <= found + 5'd1;
            end else if (edges < target && found != 5'd0) begin
              band <= found - 5'd1;
            end else begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end
          end else begin
            if (distance >= error_found)
              band <= found;
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
          trial <= trial + 3'd1;
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
