`timescale 1ns / 1ps

module band_search_tb;

  `include "checks.svh"

  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       fb = 1'b0;
  logic [7:0] count_gray;
  logic [4:0] band;
  logic       busy;
  logic       done;

  band_counter counter (.fb, .rst_n, .gray(count_gray));
  band_search dut (.clock, .reset_n, .start, .count_gray, .band, .busy, .done);

  always #2 clock = !clock;

  // fb from a ring at 5.2 GHz / (1 + 0.075 band) and N, with a narrow pulse
  real target_n = 15.0;
  real scale = 1.0;

  function automatic real fb_ghz(input int b);
    return scale * 5.2 / (1.0 + 0.075 * b) / target_n;
  endfunction

  initial begin
    real period;
    #0.37;
    forever begin
      period = 1.0 / fb_ghz(band);
      fb = 1'b1;
      #(period / 4.0) fb = 1'b0;
      #(period * 3.0 / 4.0);
    end
  end

  function automatic real offset(input int b, input real n);
    offset = scale * 5.2 / (1.0 + 0.075 * b) / (0.25 * n) - 1.0;
    if (offset < 0)
      offset = -offset;
  endfunction

  function automatic int nearest(input real n);
    real distance;
    real best;
    best = 1.0e9;
    nearest = 0;
    for (int b = 0; b < 32; b++) begin
      distance = scale * 5.2 / (1.0 + 0.075 * b) - 0.25 * n;
      if (distance < 0)
        distance = -distance;
      if (distance < best) begin
        best = distance;
        nearest = b;
      end
    end
  endfunction

  logic [12:0] trials [$];

  always @(posedge clock)
    if (dut.state == dut.DECIDE)
      trials.push_back({dut.band, 8'(dut.edges)});

  task automatic search(input real n, input real ring_scale, input string what);
    int cycles;
    target_n = n;
    scale = ring_scale;
    trials = {};
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    cycles = 1;
    while (!done && cycles < 1000) begin
      @(negedge clock);
      cycles++;
    end
    if (offset(band, n) > offset(nearest(n), n) + 0.016)
      foreach (trials[k]) begin
        logic [12:0] trial;
        trial = trials[k];
        $display("%s: trial band %0d counted %0d", what, trial[12:8], trial[7:0]);
      end
    // one count in the 64-cycle window is 1.6% of the target
    check(done && offset(band, n) <= offset(nearest(n), n) + 0.016,
          $sformatf("%s: band %0d %.2f%% off, nearest %0d %.2f%% off", what, band,
                    100.0 * offset(band, n), nearest(n), 100.0 * offset(nearest(n), n)));
    // a trial is the settling time, the window and one edge to decide
    check(cycles == 5 * 41 + 2 * 73 + 1 || cycles == 5 * 41 + 73 + 1,
          $sformatf("%s: took %0d cycles", what, cycles));
    check(!busy, $sformatf("%s: idle after done", what));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    rst_n = 1'b0;
    #1 check(band == 5'd16 && !busy && !done, "band 16 and idle in reset");
    #4 reset_n = 1'b1;
    rst_n = 1'b1;
    repeat (4) @(posedge clock);

    for (int n = 8; n <= 15; n++)
      search(n, 1.0, $sformatf("N = %0d", n));
    for (int k = 0; k < 12; k++)
      search(8.0 + 0.61 * k, 1.0, $sformatf("N = %.2f", 8.0 + 0.61 * k));

    // slow and fast rings move the choice
    search(12.0, 0.9, "N = 12, ring 10% slow");
    search(12.0, 1.1, "N = 12, ring 10% fast");
    search(8.0, 0.7, "N = 8, ring 30% slow");

    // every band too slow, and every band too fast
    search(15.0, 0.25, "every band slow");
    check(band == 5'd0, "fastest band when none is fast enough");
    search(8.0, 4.0, "every band fast");
    check(band == 5'd31, "slowest band when every band is too fast");

    conclude();
  end

endmodule
