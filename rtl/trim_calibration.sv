`timescale 1ns / 1ps

module trim_calibration #(
  parameter int         SETTLE_CYCLES = 250,
  parameter logic [6:0] START_CODE    = 7'd64
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       load,
  input  logic [6:0] load_trim,
  input  logic       early,
  output logic [6:0] trim,
  output logic       fast,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  // The detector measures on every second reference edge of its own divider,
  // whose phase is unknown here, and its decision reaches this clock two edges
  // after the measurement starts. A decision read four edges after a trim step
  // therefore comes from a measurement started at least one edge after it.
  localparam int DECISION_CYCLES = 4;
  localparam int REVERSALS = 16;
  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

  logic [2:0]              wait_count;
  logic [4:0]              reversals;
  logic                    stepped;
  logic                    last_up;
  logic [SETTLE_WIDTH-1:0] settle_count;

  wire decide = busy && wait_count == '0;
  wire up = early;
  wire reversal = stepped && up != last_up;
  wire [6:0] next_trim = up ? (trim == 7'd127 ? trim : trim + 7'd1)
                            : (trim == 7'd0 ? trim : trim - 7'd1);
  wire at_end = next_trim == 7'd0 || next_trim == 7'd127;
  wire finished = reversal && reversals == 5'(REVERSALS - 1);

  // search
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      trim       <= START_CODE;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      wait_count <= '0;
      reversals  <= '0;
      stepped    <= 1'b0;
      last_up    <= 1'b0;
    end else if (start) begin
      busy       <= 1'b1;
      done       <= 1'b0;
      fail       <= 1'b0;
      wait_count <= 3'(DECISION_CYCLES - 1);
      reversals  <= '0;
      stepped    <= 1'b0;
    end else if (load) begin
      // a restored trim, taken without a search
      trim       <= load_trim;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (busy && !decide) begin
      wait_count <= wait_count - 1'b1;
    end else if (decide) begin
      trim       <= next_trim;
      stepped    <= 1'b1;
      last_up    <= up;
      wait_count <= 3'(DECISION_CYCLES - 1);
      if (reversal)
        reversals <= reversals + 1'b1;
      if (at_end) begin
        busy <= 1'b0;
        fail <= 1'b1;
      end else if (finished) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end

  // filter bypass
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      settle_count <= '0;
    else if (busy || start || load)
      settle_count <= SETTLE_WIDTH'(SETTLE_CYCLES);
    else if (settle_count != '0)
      settle_count <= settle_count - 1'b1;

  assign fast = busy || settle_count != '0;

endmodule
