`timescale 1ns / 1ps

module lock_detector_tb;

  `include "checks.svh"

  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       clear = 1'b0;
  logic [7:0] code = 8'b0000_1111;
  logic       lock;

  lock_detector dut (.*);

  always #2 clock = !clock;

  // thermometer code of a flash error
  function automatic logic [7:0] flash(input int error);
    for (int k = 0; k < 8; k++)
      flash[k] = k < 4 + error;
  endfunction

  task automatic hold(input int error, input int cycles);
    repeat (cycles) begin
      @(negedge clock);
      code = flash(error);
      @(posedge clock);
    end
    #1;
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 check(!lock, "unlocked in reset");
    #4 reset_n = 1'b1;

    // Each sample is judged on the edge after the one that takes it, so a
    // hold of k edges judges the previous code and k - 1 of its own.
    hold(4, 4);
    hold(2, 64);
    check(!lock, "not locked after 63 counted samples");
    hold(-2, 1);
    check(lock, "locked on the 64th");

    // three steps out restarts the count
    clear = 1'b1;
    hold(0, 1);
    clear = 1'b0;
    check(!lock, "clear drops lock");
    hold(1, 40);
    hold(3, 1);
    hold(-1, 64);
    check(!lock, "a sample three steps out restarts the count");
    hold(-3, 1);
    hold(0, 65);
    check(lock, "locked again after 64 clean samples");

    // loss after four saturated samples, three do not
    hold(4, 3);
    hold(3, 1);
    check(lock, "three saturated samples keep lock");
    hold(-4, 3);
    check(lock, "still locked after three more");
    hold(-4, 2);
    check(!lock, "four saturated samples lose lock");
    hold(3, 200);
    check(!lock, "three steps out never locks");

    conclude();
  end

endmodule
