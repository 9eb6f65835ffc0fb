`timescale 1ns / 1ps

module kumex_logic_reset_tb;

  `include "checks.svh"

  logic        ref_clock = 1'b0;
  logic        fb = 1'bx;
  logic        ring_clock = 1'bx;
  logic        rst_n = 1'bx;
  logic        early = 1'bx;
  logic        ack_pll = 1'bx;
  logic        ack_ref = 1'bx;
  logic [7:0]  code = 'x;
  logic [4:0]  region = 'x;
  logic        lead = 1'bx;
  logic        reg_we = 1'bx;
  logic [3:0]  reg_addr = 'x;
  logic [15:0] reg_wdata = 'x;
  logic [15:0] reg_rdata;
  logic        ext_on;
  logic [30:0] unary_n;
  logic [4:0]  binary_n;
  logic [9:0]  dac_code;
  logic [15:0] accumulator;
  logic [6:0]  trim;
  logic [4:0]  band;
  logic [2:0]  p;
  logic        gate;
  logic        fast;
  logic        sel;
  logic        lock;
  logic        ref_lost;
  logic        cal_fail;

  kumex_logic dut (.*);

  logic clock_enable = 1'b0;

  always #2 if (clock_enable) ref_clock = !ref_clock;

  // unknown bits of every output except reg_rdata, which follows reg_addr
  function automatic int unknown_bits();
    logic [136:0] outputs;
    outputs = {ext_on, unary_n, binary_n, dac_code, accumulator, trim, band, p, gate, fast, sel,
               lock, ref_lost, cal_fail, 26'd0};
    unknown_bits = 0;
    for (int k = 0; k < 137; k++)
      unknown_bits += $isunknown(outputs[k]);
  endfunction

  int unknown;
  int worst;

  initial begin
    // every input unknown, the clocks stopped, then reset without a clock edge
    #5 rst_n = 1'b0;
    #1 unknown = unknown_bits();
    check(unknown == 0, $sformatf("%0d output bits unknown in reset without a clock", unknown));

    // the reference runs in reset with every other input still unknown
    clock_enable = 1'b1;
    repeat (8) @(posedge ref_clock);
    #1 unknown = unknown_bits();
    check(unknown == 0, $sformatf("%0d output bits unknown in reset with the clock", unknown));

    // release with known inputs and the other clocks stopped
    fb         = 1'b0;
    ring_clock = 1'b0;
    early      = 1'b0;
    ack_pll    = 1'b0;
    ack_ref    = 1'b0;
    code       = 8'b0000_1111;
    region     = '0;
    lead       = 1'b0;
    reg_we     = 1'b0;
    reg_addr   = 4'd2;
    reg_wdata  = '0;
    @(negedge ref_clock);
    rst_n = 1'b1;

    // every output, and every register read, known after reset
    worst = 0;
    for (int k = 0; k < 2000; k++) begin
      @(negedge ref_clock);
      unknown = unknown_bits();
      reg_addr = 4'(k);
      #0.1 if ($isunknown(reg_rdata))
        unknown += 1;
      if (unknown > worst)
        worst = unknown;
    end
    check(worst == 0, $sformatf("up to %0d output bits unknown after reset", worst));
    $display("unknown_outputs = %0d", worst);

    conclude();
  end

endmodule
