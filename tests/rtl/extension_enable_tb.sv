`timescale 1ns / 1ps

module extension_enable_tb;

  `include "checks.svh"

  logic clock = 1'b0;
  logic reset_n = 1'b1;
  logic load = 1'b0;
  logic saturated = 1'b1;
  logic ext_on;

  extension_enable dut (.*);

  always #2 clock = !clock;

  // hold the flash state for one edge a character and check ext_on after each
  task automatic hold(input logic state, input string expected);
    for (int k = 0; k < expected.len(); k++) begin
      @(negedge clock);
      saturated = state;
      @(posedge clock);
      #1 check(ext_on == (expected[k] == "1"),
               $sformatf("saturated %b, edge %0d: ext_on %b", state, k + 1, ext_on));
    end
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(ext_on == 1'b1, "on in reset");
    #4 reset_n = 1'b1;

    hold(1'b1, "111111");

    // off after four unsaturated cycles
    hold(1'b0, "111000");

    // on after four saturated cycles, and an unsaturated one restarts the count
    hold(1'b1, "000");
    hold(1'b0, "0");
    hold(1'b1, "0001");

    // a saturated cycle restarts the count the other way
    hold(1'b0, "111");
    hold(1'b1, "1");
    hold(1'b0, "1110");

    // load turns it on at once
    @(negedge clock);
    load = 1'b1;
    @(posedge clock);
    #1 check(ext_on == 1'b1, "on after load");
    load = 1'b0;
    hold(1'b0, "1110");

    // asynchronous reset
    @(negedge clock);
    reset_n = 1'b0;
    #0.5 check(ext_on == 1'b1, "on at reset without a clock edge");

    conclude();
  end

endmodule
