`timescale 1ns / 1ps

module loop_logic_reset_tb;

  `include "checks.svh"

  logic        clock = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  code = 'x;
  logic [4:0]  region = 'x;
  logic        lead = 1'bx;
  logic        load = 1'bx;
  logic [15:0] preset = 'x;
  logic [5:0]  preset_residue = 'x;
  logic [5:0]  gain = 'x;
  logic        ext_on;
  logic [30:0] unary_n;
  logic [4:0]  binary_n;
  logic [15:0] accumulator;
  logic [9:0]  dac_code;
  logic [5:0]  residue;

  loop_logic dut (.*);

  logic clock_enable = 1'b1;

  always #2 if (clock_enable) clock = !clock;

  // one call a port, because Icarus misreads $isunknown of this concatenation
  function automatic bit outputs_known();
    return !$isunknown(ext_on) && !$isunknown(unary_n) && !$isunknown(binary_n)
           && !$isunknown(accumulator) && !$isunknown(dac_code) && !$isunknown(residue);
  endfunction

  function automatic bit outputs_in_reset();
    return ext_on == 1'b1 && accumulator == 16'h8000 && dac_code == 10'd512 && residue == '0
           && unary_n == '1 && binary_n == '1;
  endfunction

  int unknown;

  initial begin
    // reset with every other input unknown
    #1 rst_n = 1'b0;
    unknown = 0;
    for (int k = 0; k < 40; k++) begin
      #0.5 if (!outputs_known() || !outputs_in_reset())
        unknown++;
    end
    check(unknown == 0, $sformatf("%0d samples in reset unknown or not at reset values", unknown));

    // release away from an edge with known inputs
    code        = 8'b0000_1111;
    region      = '0;
    lead        = 1'b0;
    load        = 1'b0;
    preset         = '0;
    preset_residue = '0;
    gain           = 6'd9;
    @(negedge clock);
    rst_n = 1'b1;
    @(posedge clock);
    #1 check(outputs_in_reset(), "held one edge by the synchroniser");
    @(posedge clock);
    #1 check(outputs_in_reset(), "released on the second edge");
    @(posedge clock);
    #1 check(unary_n == 31'h7fff_0000 && binary_n == 5'b11111, "mid code at the DAC");

    // no unknown output in normal running
    unknown = 0;
    for (int k = 0; k < 400; k++) begin
      #0.5 if (!outputs_known())
        unknown++;
      if (k % 8 == 4) begin
        code   = 8'(k * 37);
        region = 5'(k * 11);
        lead   = k[3];
      end
    end
    check(unknown == 0, $sformatf("%0d samples unknown after reset", unknown));

    // reset with the clock stopped
    @(negedge clock);
    clock_enable = 1'b0;
    #1 rst_n = 1'b0;
    #0.5 check(outputs_known() && outputs_in_reset(), "reset without a clock");
    clock_enable = 1'b1;
    #10 check(outputs_known() && outputs_in_reset(), "held in reset with the clock back");

    conclude();
  end

endmodule
