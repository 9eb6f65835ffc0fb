`timescale 1ns / 1ps

module dac_hold_tb;

  `include "checks.svh"

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic        ref_lost = 1'b0;
  logic        keep_loaded = 1'b0;
  logic [9:0]  loaded_code = 10'd300;
  logic [9:0]  next_code = 10'd512;
  logic [30:0] unary_n_live;
  logic [4:0]  binary_n_live;
  logic [30:0] unary_n;
  logic [4:0]  binary_n;
  logic [9:0]  code;
  logic        frozen;

  dac_hold dut (.*);

  dac_encoder encoder (.clock, .reset_n, .code(next_code), .unary_n(unary_n_live), .binary_n(binary_n_live));

  logic clock_enable = 1'b1;

  always #2 if (clock_enable) clock = !clock;

  function automatic int units();
    int count = 0;
    for (int k = 0; k < 31; k++)
      count += !unary_n[k];
    return count * 32 + int'(5'(~binary_n));
  endfunction

  task automatic step(input int value);
    @(negedge clock);
    next_code = 10'(value);
    @(posedge clock);
    #1 check(units() == value && code == 10'(value),
             $sformatf("live code %0d shows %0d and %0d", value, units(), code));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(units() == 0, "every unit off in reset");
    @(posedge clock);
    #1 check(!frozen, "not frozen after an edge in reset");
    #4 reset_n = 1'b1;

    // a run of codes, then the reference stops between edges
    step(100);
    step(200);
    step(301);
    step(402);
    step(503);
    step(604);
    @(negedge clock);
    clock_enable = 1'b0;
    #0.3 ref_lost = 1'b1;
    #0.1 check(units() == 200 && code == 10'd200 && frozen,
               $sformatf("held at the code four edges back: %0d", units()));
    #100 check(units() == 200, "held with the clock stopped");

    // the reference returns with the flag still set
    clock_enable = 1'b1;
    next_code = 10'd900;
    repeat (6) @(posedge clock);
    #1 check(units() == 200 && code == 10'd200, $sformatf("held after the clock returns: %0d", units()));

    // reset clears the hold
    @(negedge clock);
    reset_n = 1'b0;
    ref_lost = 1'b0;
    #1 reset_n = 1'b1;
    step(700);
    check(!frozen, "hold cleared by reset");

    // during an N change the loaded code is held
    step(701);
    @(negedge clock);
    keep_loaded = 1'b1;
    loaded_code = 10'd333;
    step(333);
    step(340);
    @(negedge clock);
    clock_enable = 1'b0;
    ref_lost = 1'b1;
    #0.1 check(units() == 333 && code == 10'd333, $sformatf("loaded code held: %0d", units()));

    conclude();
  end

endmodule
