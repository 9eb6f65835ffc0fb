`timescale 1ns / 1ps

module lock_detector #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_CYCLES = 4
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       clear,
  input  logic [7:0] code,
  output logic       lock
);

  localparam int LOCK_WIDTH = $clog2(LOCK_CYCLES);
  localparam int LOSS_WIDTH = LOSS_CYCLES > 2 ? $clog2(LOSS_CYCLES) : 1;

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    count_ones = '0;
    for (int k = 0; k < 8; k++)
      count_ones = count_ones + {3'b000, bits[k]};
  endfunction

  logic [7:0]            code_sample;
  logic [3:0]            ones;
  logic                  near;
  logic                  saturated;
  logic [LOCK_WIDTH-1:0] near_count;
  logic [LOSS_WIDTH-1:0] saturated_count;

  // flash error within two steps of zero, or at either end
  assign ones      = count_ones(code_sample);
  assign near    = ones >= 4'd2 && ones <= 4'd6;
  assign saturated = ones == 4'd0 || ones == 4'd8;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      code_sample <= 8'b0000_1111;
    else
      code_sample <= code;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lock            <= 1'b0;
      near_count    <= '0;
      saturated_count <= '0;
    end else if (clear) begin
      lock            <= 1'b0;
      near_count    <= '0;
      saturated_count <= '0;
    end else if (!lock) begin
      saturated_count <= '0;
      if (!near)
        near_count <= '0;
      else if (near_count == LOCK_WIDTH'(LOCK_CYCLES - 1))
        lock <= 1'b1;
      else
        near_count <= near_count + 1'b1;
    end else begin
      near_count <= '0;
      if (!saturated)
        saturated_count <= '0;
      else if (saturated_count == LOSS_WIDTH'(LOSS_CYCLES - 1))
        lock <= 1'b0;
      else
        saturated_count <= saturated_count + 1'b1;
    end

endmodule
