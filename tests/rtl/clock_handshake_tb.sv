`timescale 1ns / 1ps

module clock_handshake_tb;

  `include "checks.svh"

  logic clock = 1'b0;
  logic reset_n = 1'b1;
  logic request_pll = 1'b0;
  logic ack_pll = 1'b0;
  logic ack_ref = 1'b0;
  logic sel;
  logic on_pll;
  logic on_ref;

  clock_handshake dut (.*);

  always #2 clock = !clock;

  task automatic edges(input int count);
    repeat (count) @(posedge clock);
    #1;
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(!sel && !on_pll && !on_ref, "reference requested, nothing seen in reset");
    #4 reset_n = 1'b1;

    // reference enable seen after two edges
    ack_ref = 1'b1;
    edges(1);
    check(!on_ref, "not yet through the synchroniser");
    edges(1);
    check(on_ref && !on_pll, "on the reference");

    // a request to the PLL is done only when both enables have moved
    @(negedge clock);
    request_pll = 1'b1;
    edges(1);
    check(sel && !on_pll && !on_ref, "sel follows the request");
    ack_ref = 1'b0;
    edges(4);
    check(!on_pll && !on_ref, "between the enables");
    ack_pll = 1'b1;
    edges(1);
    check(!on_pll, "the PLL enable is still in the synchroniser");
    edges(1);
    check(on_pll && !on_ref, "on the PLL");

    // both enables high is never taken for either
    ack_ref = 1'b1;
    edges(3);
    check(!on_pll && !on_ref, "both enables high");
    ack_ref = 1'b0;

    // back to the reference
    @(negedge clock);
    request_pll = 1'b0;
    edges(1);
    check(!sel && !on_ref && !on_pll, "request back to the reference");
    ack_pll = 1'b0;
    ack_ref = 1'b1;
    edges(2);
    check(on_ref, "on the reference again");

    // a stale PLL enable after a request back
    @(negedge clock);
    request_pll = 1'b1;
    edges(1);
    @(negedge clock);
    request_pll = 1'b0;
    edges(3);
    check(on_ref && !sel, "a request withdrawn before the switch moved");

    // a request back to the PLL while the move to the reference is pending
    @(negedge clock);
    request_pll = 1'b1;
    ack_ref = 1'b0;
    ack_pll = 1'b1;
    edges(3);
    check(on_pll, "on the PLL before the request back");
    @(negedge clock);
    request_pll = 1'b0;
    ack_pll = 1'b0;
    edges(3);
    check(!sel && !on_pll && !on_ref, "the move to the reference pending");
    @(negedge clock);
    request_pll = 1'b1;
    edges(1);
    ack_ref = 1'b1;
    edges(3);
    check(sel && !on_pll && !on_ref, "the reference enable set after the request back");
    ack_ref = 1'b0;
    edges(3);
    check(!on_pll, "both enables low after the request back");
    ack_pll = 1'b1;
    edges(1);
    check(!on_pll, "the PLL enable still in the synchroniser");
    edges(1);
    check(on_pll && !on_ref, "back on the PLL");

    conclude();
  end

endmodule
