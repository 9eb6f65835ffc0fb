`timescale 1ns / 1ps

module loop_logic_tb;

  `include "checks.svh"

  logic        clock = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  code = 8'b0000_1111;
  logic [4:0]  region = '0;
  logic        lead = 1'b0;
  logic        load = 1'b0;
  logic [15:0] preset = '0;
  logic [5:0]  preset_residue = '0;
  logic [5:0]  gain = 6'd9;
  logic        ext_on;
  logic [30:0] unary_n;
  logic [4:0]  binary_n;
  logic [15:0] accumulator;
  logic [9:0]  dac_code;
  logic [5:0]  residue;
  logic [9:0]  integer_part;

  assign integer_part = accumulator[15:6];

  loop_logic dut (.*);

  always #2 clock = !clock;

  function automatic logic [9:0] dac_units();
    int units = 0;
    for (int k = 0; k < 31; k++)
      units += !unary_n[k];
    return 10'(units * 32) + {5'b00000, ~binary_n};
  endfunction

  // drive the tdc before an edge and look just after it
  task automatic edge_with(input logic [7:0] code_in, input logic [4:0] region_in, input logic lead_in);
    @(negedge clock);
    code   = code_in;
    region = region_in;
    lead   = lead_in;
    @(posedge clock);
    #1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    repeat (3) @(posedge clock);

    // load
    @(negedge clock);
    load   = 1'b1;
    preset = {10'd300, 6'd0};
    @(posedge clock);
    #1 check(integer_part == 10'd300, "code loaded on the edge");
    load = 1'b0;
    @(posedge clock);
    #1 check(dac_units() == 10'd300, "DAC code one edge after the load");
    check(ext_on == 1'b1, "extension on after load");

    // latency of one large error: sampled at A, added at B, at the DAC after C
    edge_with(8'hff, 5'b11111, 1'b1);
    check(integer_part == 10'd300, "sampled, not yet added");
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(integer_part == 10'd318, $sformatf("128 steps add 18 codes: %0d", integer_part));
    check(dac_units() == 10'd300, "DAC not yet moved");
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(dac_units() == 10'd318, $sformatf("DAC follows: %0d", dac_units()));

    // extension off one edge after the fourth unsaturated sample
    edge_with(8'h0f, 5'b00000, 1'b0);
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(ext_on == 1'b1, "on with four unsaturated samples taken");
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(ext_on == 1'b0, "off on the next edge");

    // with the extension off a saturated flash counts four steps
    edge_with(8'h00, 5'b11111, 1'b0);
    edge_with(8'h00, 5'b11111, 1'b0);
    check(integer_part == 10'd317, $sformatf("minus four steps from 318.0: %0d", integer_part));
    edge_with(8'h00, 5'b11111, 1'b0);
    edge_with(8'h00, 5'b11111, 1'b0);
    check(ext_on == 1'b0, "off with three saturated samples taken");
    edge_with(8'h00, 5'b11111, 1'b0);
    check(ext_on == 1'b1, "on after the fourth");
    check(integer_part == 10'd315, $sformatf("four samples of minus four: %0d", integer_part));

    // the region counts from the first edge with the extension on
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(integer_part == 10'd297, $sformatf("minus 128 steps from 315.75: %0d", integer_part));
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(integer_part == 10'd297, $sformatf("zero error holds: %0d", integer_part));
    edge_with(8'h0f, 5'b00000, 1'b0);
    check(dac_units() == 10'd297 || dac_units() == 10'd298,
          $sformatf("DAC dithers from 297.75: %0d", dac_units()));

    // the sigma-delta output reaches the DAC one edge later
    for (int k = 0; k < 8; k++) begin
      logic [9:0] ahead;
      ahead = dac_code;
      @(posedge clock);
      #1 check(dac_units() == ahead, $sformatf("DAC %0d after dac_code %0d", dac_units(), ahead));
    end

    // the whole state loads on one edge and the gain comes from its input
    @(negedge clock);
    load           = 1'b1;
    preset         = {10'd700, 6'd48};
    preset_residue = 6'd20;
    @(posedge clock);
    #1 check(accumulator == {10'd700, 6'd48} && residue == 6'd20 && dac_code == 10'd701,
             $sformatf("loaded %0d residue %0d dac_code %0d", accumulator, residue, dac_code));
    load = 1'b0;
    gain = 6'd32;
    edge_with(8'b0001_1111, 5'b00000, 1'b1);
    check(ext_on == 1'b1, "extension on after the load");
    check(accumulator == {10'd700, 6'd48} && residue == 6'd4 && dac_code == 10'd700,
          $sformatf("one cycle on: %0d residue %0d dac_code %0d", accumulator, residue, dac_code));
    check(dac_units() == 10'd701, $sformatf("DAC shows the loaded carry: %0d", dac_units()));
    edge_with(8'b0000_1111, 5'b00000, 1'b0);
    check(accumulator == {10'd701, 6'd16}, $sformatf("plus one step at gain 32: %0d", accumulator));

    conclude();
  end

endmodule
