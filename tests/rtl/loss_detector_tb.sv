`timescale 1ns / 1ps

module loss_detector_tb;

  `include "checks.svh"

  logic       ref_clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       ring_clock = 1'b0;
  logic       rst_n = 1'b1;
  logic       armed = 1'b0;
  logic [5:0] limit = 6'd23;
  logic       ref_lost;

  loss_detector dut (.*);

  bit  reference_on = 1'b1;
  real ring_ghz = 3.75;
  real last_edge = 0.0;

  initial begin
    #1;
    forever begin
      if (reference_on) begin
        ref_clock = 1'b1;
        last_edge = $realtime;
      end
      #2 ref_clock = 1'b0;
      #2;
    end
  end

  initial
    forever #(0.5 / ring_ghz) ring_clock = !ring_clock;

  // no flag over 200 reference cycles
  task automatic run_clean(input string what);
    repeat (200) @(posedge ref_clock);
    check(!ref_lost, $sformatf("%s: no flag with the reference running", what));
  endtask

  // stop the reference and time the flag from the first missing edge
  task automatic stop(input real most_ns, input string what);
    real flagged;
    reference_on = 1'b0;
    @(negedge ref_clock);
    fork
      wait (ref_lost);
      #40;
    join_any
    disable fork;
    flagged = $realtime - last_edge - 4.0;
    check(ref_lost && flagged <= most_ns,
          $sformatf("%s: flagged %.2f ns after the first missing edge, at most %.2f", what, flagged, most_ns));
  endtask

  task automatic restart(input int n, input real ghz);
    rst_n = 1'b0;
    reset_n = 1'b0;
    reference_on = 1'b1;
    ring_ghz = ghz;
    limit = 6'((3 * n + 1) / 2);
    #10;
    rst_n = 1'b1;
    reset_n = 1'b1;
    armed = 1'b1;
    repeat (4) @(posedge ref_clock);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    reset_n = 1'b0;
    #1 check(!ref_lost, "clear in reset");
    #8 rst_n = 1'b1;
    reset_n = 1'b1;

    // not armed, no flag
    run_clean("disarmed");
    reference_on = 1'b0;
    #100 check(!ref_lost, "disarmed: no flag with the reference stopped");

    // N = 15 and N = 8 in lock, and the slowest trial ring of each
    restart(15, 3.75);
    run_clean("N = 15");
    stop(8.0, "N = 15");
    restart(8, 2.0);
    run_clean("N = 8");
    stop(8.0, "N = 8");
    restart(15, 2.3);
    run_clean("N = 15, ring at 2.3 GHz");
    stop(8.0, "N = 15, ring at 2.3 GHz");
    restart(8, 1.35);
    stop(8.0, "N = 8, ring at 1.35 GHz");

    // the fastest ring that gives no false flag at each limit
    restart(8, 2.75);
    run_clean("N = 8, ring at 2.75 GHz");
    restart(15, 5.3);
    run_clean("N = 15, ring at 5.3 GHz");

    // false flag when the ring runs at twice N times the reference
    restart(8, 4.0);
    repeat (20) @(posedge ref_clock);
    check(ref_lost, "N = 8, ring at 4 GHz flags");

    // The limit is registered on the reference edge after it is presented,
    // so it is presented one edge before the ring changes, as the logic does.
    restart(8, 2.0);
    run_clean("before a change from 8 to 15");
    @(posedge ref_clock);
    #0.5 limit = 6'd23;
    @(posedge ref_clock);
    #0.5 ring_ghz = 3.75;
    run_clean("after a change from 8 to 15");
    @(posedge ref_clock);
    #0.5 limit = 6'd12;
    @(posedge ref_clock);
    #0.5 ring_ghz = 2.0;
    run_clean("after a change from 15 to 8");
    stop(8.0, "after a change from 15 to 8");

    // reset clears the flag without a reference edge
    rst_n = 1'b0;
    #0.1 check(!ref_lost, "reset clears the flag");

    conclude();
  end

endmodule
