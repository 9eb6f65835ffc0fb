`timescale 1ns / 1ps

module dac_encoder_tb;

  `include "checks.svh"

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic [9:0]  code = '0;
  logic [30:0] unary_n;
  logic [4:0]  binary_n;

  dac_encoder dut (.*);

  always #2 clock = !clock;

  task automatic expect_code(input logic [9:0] code_in, input logic [30:0] unary_expected,
                             input logic [4:0] binary_expected);
    @(negedge clock);
    code = code_in;
    #1 check(unary_n != unary_expected || binary_n != binary_expected || code_in == 10'd0,
             $sformatf("code %0d reached the outputs before the edge", code_in));
    @(posedge clock);
    #1 check(unary_n == unary_expected && binary_n == binary_expected,
             $sformatf("code %0d gave unary_n %h binary_n %b", code_in, unary_n, binary_n));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(unary_n == 31'h7fff_ffff && binary_n == 5'b11111, "every unit off in reset");
    #4 reset_n = 1'b1;

    expect_code(10'd0,    31'h7fff_ffff, 5'b11111);
    expect_code(10'd31,   31'h7fff_ffff, 5'b00000);
    expect_code(10'd32,   31'h7fff_fffe, 5'b11111);
    expect_code(10'd511,  31'h7fff_8000, 5'b00000);
    expect_code(10'd512,  31'h7fff_0000, 5'b11111);
    expect_code(10'd1023, 31'h0000_0000, 5'b00000);
    expect_code(10'd682,  31'h7fe0_0000, 5'b10101);

    conclude();
  end

endmodule
