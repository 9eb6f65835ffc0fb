`timescale 1ns / 1ps

module dac_encoder (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [9:0]  code,
  output logic [30:0] unary_n,
  output logic [4:0]  binary_n
);

  logic [4:0]  upper;
  logic [30:0] unary;

  assign upper = code[9:5];

  // thermometer of the upper five bits
  always_comb
    for (int k = 0; k < 31; k++)
      unary[k] = 5'(k) < upper;

  // every unit off in reset
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      unary_n  <= '1;
      binary_n <= '1;
    end else begin
      unary_n  <= ~unary;
      binary_n <= ~code[4:0];
    end

endmodule
