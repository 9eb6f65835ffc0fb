`timescale 1ns / 1ps

module integral_accumulator_tb;

  `include "checks.svh"

  logic              clock = 1'b0;
  logic              reset_n = 1'b1;
  logic              load = 1'b0;
  logic [9:0]        preset_code = '0;
  logic signed [8:0] error = '0;
  logic [15:0]       value;
  logic [15:0]       value_wide;

  integral_accumulator dut (.*);

  integral_accumulator #(.GAIN(16), .RESET_CODE(10'd100)) wide (
    .clock, .reset_n, .load, .preset_code, .error, .value(value_wide)
  );

  always #2 clock = !clock;

  task automatic step(input int error_in, input logic load_in, input logic [9:0] preset_in,
                      input int expected, input string what);
    @(negedge clock);
    error       = 9'(error_in);
    load        = load_in;
    preset_code = preset_in;
    @(posedge clock);
    #1 check(value == 16'(expected), $sformatf("%s: %0d, expected %0d", what, value, expected));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(value == 16'd32768, "mid code in reset");
    check(value_wide == 16'd6400, "reset code parameter");
    #4 reset_n = 1'b1;

    // gain of nine sixty-fourths per step
    step(0, 1'b0, 10'd0, 32768, "zero error");
    step(1, 1'b0, 10'd0, 32777, "plus one step");
    check(value_wide == 16'd6416, "gain parameter");
    step(-1, 1'b0, 10'd0, 32768, "minus one step");
    step(-4, 1'b0, 10'd0, 32732, "minus four steps");
    step(128, 1'b0, 10'd0, 33884, "plus 128 steps");

    // load wins over the error
    step(128, 1'b1, 10'd1000, 64000, "load of 1000");

    // saturation at the top
    step(128, 1'b0, 10'd0, 65152, "below full scale");
    step(128, 1'b0, 10'd0, 65535, "full scale");
    step(128, 1'b0, 10'd0, 65535, "held at full scale");
    step(-128, 1'b0, 10'd0, 64383, "down from full scale");

    // saturation at the bottom
    step(0, 1'b1, 10'd1, 64, "load of 1");
    step(-128, 1'b0, 10'd0, 0, "zero");
    step(-128, 1'b0, 10'd0, 0, "held at zero");
    step(1, 1'b0, 10'd0, 9, "up from zero");
    step(-1, 1'b0, 10'd0, 0, "back to zero");
    step(-1, 1'b0, 10'd0, 0, "no wrap below zero");

    // load at both ends of the code
    step(0, 1'b1, 10'd1023, 65472, "load of 1023");
    step(8, 1'b0, 10'd0, 65535, "top from the last code");
    step(0, 1'b1, 10'd0, 0, "load of 0");

    conclude();
  end

endmodule
