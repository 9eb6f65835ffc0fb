`timescale 1ns / 1ps

module integral_accumulator_tb;

  `include "checks.svh"

  logic              clock = 1'b0;
  logic              reset_n = 1'b1;
  logic              load = 1'b0;
  logic [15:0]       preset = '0;
  logic [5:0]        gain = 6'd9;
  logic [5:0]        gain_wide = 6'd16;
  logic signed [8:0] error = '0;
  logic [15:0]       value;
  logic [15:0]       value_wide;

  integral_accumulator dut (.*);

  integral_accumulator #(.RESET_CODE(10'd100)) wide (
    .clock, .reset_n, .load, .preset, .gain(gain_wide), .error, .value(value_wide)
  );

  always #2 clock = !clock;

  task automatic step(input int error_in, input logic load_in, input logic [15:0] preset_in,
                      input int expected, input string what);
    @(negedge clock);
    error  = 9'(error_in);
    load   = load_in;
    preset = preset_in;
    @(posedge clock);
    #1 check(value == 16'(expected), $sformatf("%s: %0d, expected %0d", what, value, expected));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(value == 16'd32768, "mid code in reset");
    check(value_wide == 16'd6400, "reset code parameter");
    #4 reset_n = 1'b1;

    // gain of nine sixty-fourths per step
    step(0, 1'b0, 16'd0, 32768, "zero error");
    step(1, 1'b0, 16'd0, 32777, "plus one step");
    check(value_wide == 16'd6416, "gain of sixteen");
    step(-1, 1'b0, 16'd0, 32768, "minus one step");
    step(-4, 1'b0, 16'd0, 32732, "minus four steps");
    step(128, 1'b0, 16'd0, 33884, "plus 128 steps");

    // load wins over the error
    step(128, 1'b1, {10'd1000, 6'd0}, 64000, "load of 1000");

    // saturation at the top
    step(128, 1'b0, 16'd0, 65152, "below full scale");
    step(128, 1'b0, 16'd0, 65535, "full scale");
    step(128, 1'b0, 16'd0, 65535, "held at full scale");
    step(-128, 1'b0, 16'd0, 64383, "down from full scale");

    // saturation at the bottom
    step(0, 1'b1, {10'd1, 6'd0}, 64, "load of 1");
    step(-128, 1'b0, 16'd0, 0, "zero");
    step(-128, 1'b0, 16'd0, 0, "held at zero");
    step(1, 1'b0, 16'd0, 9, "up from zero");
    step(-1, 1'b0, 16'd0, 0, "back to zero");
    step(-1, 1'b0, 16'd0, 0, "no wrap below zero");

    // load at both ends of the code
    step(0, 1'b1, {10'd1023, 6'd0}, 65472, "load of 1023");
    step(8, 1'b0, 16'd0, 65535, "top from the last code");
    step(0, 1'b1, {10'd0, 6'd0}, 0, "load of 0");

    // the whole accumulator loads, fraction included
    step(0, 1'b1, 16'd40001, 40001, "load of 625 and 1/64");
    step(1, 1'b0, 16'd0, 40010, "nine from a loaded fraction");

    // gain from its input, changed between cycles
    gain = 6'd1;
    step(1, 1'b0, 16'd0, 40011, "gain of one");
    gain = 6'd63;
    step(-2, 1'b0, 16'd0, 39885, "gain of 63");
    gain = 6'd0;
    step(-128, 1'b0, 16'd0, 39885, "gain of zero holds");
    gain = 6'd9;

    conclude();
  end

endmodule
