`timescale 1ns / 1ps

module tdc_decoder_tb;

  `include "checks.svh"

  logic              clock = 1'b0;
  logic              reset_n = 1'b1;
  logic [7:0]        code = 8'b0000_1111;
  logic [4:0]        region = '0;
  logic              lead = 1'b0;
  logic              ext_on = 1'b1;
  logic signed [8:0] error;
  logic              saturated;

  tdc_decoder dut (.*);

  always #2 clock = !clock;

  task automatic expect_error(input logic [7:0] code_in, input logic [4:0] region_in,
                              input logic lead_in, input logic ext_on_in,
                              input int expected, input logic expected_saturated);
    @(negedge clock);
    code   = code_in;
    region = region_in;
    lead   = lead_in;
    ext_on = ext_on_in;
    @(negedge clock);
    check(error == 9'(expected) && saturated == expected_saturated,
          $sformatf("code %b region %b lead %b ext_on %b gave %0d saturated %b, expected %0d %b",
                    code_in, region_in, lead_in, ext_on_in, error, saturated,
                    expected, expected_saturated));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(error == 0 && saturated == 1'b0, "zero error in reset");
    #4 reset_n = 1'b1;

    // flash alone
    expect_error(8'b0000_1111, 5'b00000, 1'b0, 1'b1,  0, 1'b0);
    expect_error(8'b0001_1111, 5'b00000, 1'b1, 1'b1,  1, 1'b0);
    expect_error(8'b0011_1111, 5'b00000, 1'b1, 1'b1,  2, 1'b0);
    expect_error(8'b0111_1111, 5'b00000, 1'b1, 1'b1,  3, 1'b0);
    expect_error(8'b0000_0111, 5'b00000, 1'b0, 1'b1, -1, 1'b0);
    expect_error(8'b0000_0011, 5'b00000, 1'b0, 1'b1, -2, 1'b0);
    expect_error(8'b0000_0001, 5'b00000, 1'b0, 1'b1, -3, 1'b0);
    expect_error(8'b1111_1111, 5'b00000, 1'b1, 1'b1,  4, 1'b1);
    expect_error(8'b0000_0000, 5'b00000, 1'b0, 1'b1, -4, 1'b1);

    // a bubble counts by its ones
    expect_error(8'b0000_1011, 5'b00000, 1'b0, 1'b1, -1, 1'b0);

    // extension regions while the flash saturates
    expect_error(8'b1111_1111, 5'b00001, 1'b1, 1'b1,    8, 1'b1);
    expect_error(8'b1111_1111, 5'b00011, 1'b1, 1'b1,   16, 1'b1);
    expect_error(8'b1111_1111, 5'b00111, 1'b1, 1'b1,   32, 1'b1);
    expect_error(8'b1111_1111, 5'b01111, 1'b1, 1'b1,   64, 1'b1);
    expect_error(8'b1111_1111, 5'b11111, 1'b1, 1'b1,  128, 1'b1);
    expect_error(8'b0000_0000, 5'b00001, 1'b0, 1'b1,   -8, 1'b1);
    expect_error(8'b0000_0000, 5'b00111, 1'b0, 1'b1,  -32, 1'b1);
    expect_error(8'b0000_0000, 5'b11111, 1'b0, 1'b1, -128, 1'b1);

    // extension ignored while off or while the flash resolves
    expect_error(8'b1111_1111, 5'b11111, 1'b1, 1'b0,  4, 1'b1);
    expect_error(8'b0000_0000, 5'b00111, 1'b0, 1'b0, -4, 1'b1);
    expect_error(8'b0011_1111, 5'b00011, 1'b1, 1'b1,  2, 1'b0);
    expect_error(8'b0000_0011, 5'b00011, 1'b0, 1'b1, -2, 1'b0);

    // one cycle of latency
    @(negedge clock);
    code = 8'b0001_1111;
    @(posedge clock);
    #1 check(error == 9'sd1, "sampled on the first rising edge");
    code = 8'b0000_0111;
    #1 check(error == 9'sd1, "held between edges");

    conclude();
  end

endmodule
