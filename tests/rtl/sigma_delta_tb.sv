`timescale 1ns / 1ps

module sigma_delta_tb;

  `include "checks.svh"

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic        load = 1'b0;
  logic [15:0] value = {10'd300, 6'd0};
  logic [5:0]  preset_residue = '0;
  logic [9:0]  code;
  logic [5:0]  residue;

  sigma_delta dut (.*);

  always #2 clock = !clock;

  // sum of the added ones over 64 cycles, each sampled just before its edge
  task automatic count_ones(input logic [9:0] integer_part, output int ones, output int bad);
    ones = 0;
    bad  = 0;
    for (int k = 0; k < 64; k++) begin
      @(negedge clock);
      if (code == integer_part + 10'd1)
        ones++;
      else if (code != integer_part)
        bad++;
    end
  endtask

  int ones;
  int bad;

  initial begin
    #1 reset_n = 1'b0;
    #1 check(code == 10'd300, "integer part in reset");
    #4 reset_n = 1'b1;

    // average over 64 cycles from a cleared residue
    for (int fraction = 0; fraction < 64; fraction++) begin
      @(negedge clock);
      load  = 1'b1;
      value = {10'd300, 6'(fraction)};
      @(negedge clock);
      load = 1'b0;
      count_ones(10'd300, ones, bad);
      check(ones == fraction && bad == 0,
            $sformatf("fraction %0d gave %0d ones and %0d bad codes", fraction, ones, bad));
    end

    // any 64 cycles give the same average, whatever the residue
    @(negedge clock);
    value = {10'd517, 6'd41};
    count_ones(10'd517, ones, bad);
    count_ones(10'd517, ones, bad);
    check(ones == 41 && bad == 0, $sformatf("fraction 41 without load gave %0d", ones));
    value = {10'd517, 6'd23};
    @(negedge clock);
    count_ones(10'd517, ones, bad);
    check(ones == 23 && bad == 0, $sformatf("fraction 23 after a change gave %0d", ones));

    // a loaded residue sets the carries that follow
    @(negedge clock);
    load           = 1'b1;
    preset_residue = 6'd40;
    value          = {10'd300, 6'd32};
    @(posedge clock);
    #1 check(residue == 6'd40, $sformatf("residue %0d after a load of 40", residue));
    check(code == 10'd301, $sformatf("40 and 32 carry at once: %0d", code));
    load = 1'b0;
    @(posedge clock);
    #1 check(residue == 6'd8 && code == 10'd300, $sformatf("then residue %0d code %0d", residue, code));
    @(posedge clock);
    #1 check(residue == 6'd40 && code == 10'd301, $sformatf("then residue %0d code %0d", residue, code));
    @(negedge clock);
    load           = 1'b1;
    preset_residue = 6'd0;
    @(posedge clock);
    #1 check(residue == 6'd0 && code == 10'd300, "a load of zero clears the residue");
    load = 1'b0;

    // no carry past full scale
    @(negedge clock);
    value = {10'd1023, 6'd63};
    count_ones(10'd1023, ones, bad);
    check(ones == 0 && bad == 0, $sformatf("full scale gave %0d ones and %0d bad codes", ones, bad));

    conclude();
  end

endmodule
