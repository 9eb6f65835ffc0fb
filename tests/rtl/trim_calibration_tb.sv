`timescale 1ns / 1ps

module trim_calibration_tb #(
  parameter logic [6:0] START = 7'd64
);

  `include "checks.svh"

  localparam int SETTLE = 12;

  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       start = 1'bx;
  logic       load = 1'bx;
  logic [6:0] load_trim = 7'bx;
  logic       early = 1'bx;
  logic [6:0] trim;
  logic       fast;
  logic       busy;
  logic       done;
  logic       fail;

  trim_calibration #(.SETTLE_CYCLES(SETTLE), .START_CODE(START)) dut (.*);

  logic clock_enable = 1'b1;

  always #2 if (clock_enable) clock = !clock;

  // Detector stand-in: a divide-by-two of its own starts a measurement on every
  // second rising edge and gives the decision on the falling edge after the next
  // one. The replica is early while the trim is below the threshold. A
  // measurement over which the trim moved gives the wrong answer on purpose, and
  // is marked stale until the next decision replaces it.
  logic       model_on = 1'b0;
  logic       phase = 1'b0;
  logic       pending = 1'b0;
  logic       stuck = 1'b0;
  logic       stuck_value = 1'b0;
  int         threshold = 75;
  logic [6:0] trim_at_start;
  logic       stale = 1'b0;

  always @(posedge clock) if (model_on) begin
    phase <= !phase;
    if (!phase) begin
      trim_at_start <= trim;
      pending <= 1'b1;
    end
  end

  always @(negedge clock) if (model_on && pending && !phase) begin
    pending <= 1'b0;
    if (stuck) begin
      early <= stuck_value;
      stale <= 1'b0;
    end else if (trim != trim_at_start) begin
      early <= !(trim_at_start < threshold);
      stale <= 1'b1;
    end else begin
      early <= trim < threshold;
      stale <= 1'b0;
    end
  end

  // every trim step must come from a fresh decision
  int steps;
  int stale_steps;
  logic [6:0] trim_before;

  always @(posedge clock) begin
    trim_before = trim;
    #0.1 if (reset_n && trim !== trim_before) begin
      steps++;
      if (stale)
        stale_steps++;
    end
  end

  // fast must stay high while busy and for SETTLE cycles after
  int fast_after;
  logic busy_seen;

  always @(posedge clock) #0.2 begin
    if (busy)
      fast_after = 0;
    else if (fast)
      fast_after++;
  end

  function automatic bit outputs_known();
    return !$isunknown(trim) && !$isunknown(fast) && !$isunknown(busy)
           && !$isunknown(done) && !$isunknown(fail);
  endfunction

  task automatic pulse_start;
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
  endtask

  // runs until busy falls or the cycle limit, and returns the cycles taken
  logic [6:0] trim_at_run;

  task automatic run(input int limit, output int cycles);
    trim_at_run = trim;
    steps = 0;
    stale_steps = 0;
    pulse_start();
    cycles = 0;
    while (busy && cycles < limit) begin
      @(posedge clock);
      #0.1 cycles++;
    end
    #0.4;
  endtask

  task automatic converge(input int from, input int to, input logic start_phase,
                          input string what);
    int cycles;
    threshold = to;
    model_on = 1'b0;
    @(negedge clock);
    phase = start_phase;
    model_on = 1'b1;
    run(2000, cycles);
    check(done && !fail && !busy, $sformatf("%s: done %b fail %b busy %b after %0d cycles",
                                            what, done, fail, busy, cycles));
    check(trim == 7'(to) || trim == 7'(to - 1),
          $sformatf("%s: trim %0d, threshold %0d", what, trim, to));
    check(stale_steps == 0, $sformatf("%s: %0d of %0d steps on a stale decision",
                                      what, stale_steps, steps));
    // the distance to the threshold plus 16 reversals, one step a decision
    check(steps == (to > from ? to - from : from - to + 1) + 16,
          $sformatf("%s: %0d steps from %0d to %0d", what, steps, from, to));
    check(fast, $sformatf("%s: fast high when done", what));
    repeat (SETTLE - 1) @(posedge clock);
    #0.5 check(fast, $sformatf("%s: fast still high %0d cycles after", what, SETTLE - 1));
    @(posedge clock);
    #0.5 check(!fast, $sformatf("%s: fast low %0d cycles after", what, SETTLE));
  endtask

  task automatic stuck_at(input logic value, input logic [6:0] end_code);
    int cycles;
    model_on = 1'b1;
    stuck = 1'b1;
    stuck_value = value;
    run(2000, cycles);
    check(steps == (value ? 127 - trim_at_run : trim_at_run),
          $sformatf("early stuck %b: %0d steps from %0d", value, steps, trim_at_run));
    check(fail && !done && !busy, $sformatf("early stuck %b: fail %b done %b busy %b",
                                            value, fail, done, busy));
    check(trim == end_code, $sformatf("early stuck %b: trim %0d", value, trim));
    repeat (40) @(posedge clock);
    #0.5 check(trim == end_code && fail, $sformatf("early stuck %b: held at %0d", value, trim));
    stuck = 1'b0;
  endtask

  int unknown;
  int cycles;

  initial begin
    // reset with every input unknown
    #1 reset_n = 1'b0;
    unknown = 0;
    for (int k = 0; k < 40; k++) begin
      #0.5 if (!outputs_known() || trim != START || fast || busy || done || fail)
        unknown++;
    end
    check(unknown == 0, $sformatf("%0d samples in reset unknown or not at reset values", unknown));

    // release with the detector idle, so early stays unknown
    start = 1'b0;
    load = 1'b0;
    @(negedge clock);
    reset_n = 1'b1;
    repeat (10) @(posedge clock);
    #0.5 check(outputs_known() && trim == START && !fast && !busy,
               "idle after reset with early unknown");

    // from the start code to 75, then up and down, with either phase of the
    // detector's divider
    converge(START, 75, 1'b0, "from the start code, phase 0");
    converge(trim, 75, 1'b1, "again at the same threshold, phase 1");
    converge(trim, 40, 1'b1, "down, phase 1");
    converge(trim, 90, 1'b0, "up, phase 0");

    // a calibration that can't succeed ends at the right end, also when it
    // starts from the other end
    stuck_at(1'b1, 7'd127);
    stuck_at(1'b0, 7'd0);

    // from an end towards it, the code neither wraps nor moves
    stuck = 1'b1;
    run(100, cycles);
    check(fail && !busy && trim == 7'd0 && steps == 0, $sformatf(
          "start at 0 with early low: fail %b busy %b trim %0d", fail, busy, trim));
    stuck = 1'b0;

    // a restored trim after a failed run: taken at once, fail and done
    // cleared, no step, fast for SETTLE cycles
    steps = 0;
    @(negedge clock);
    load = 1'b1;
    load_trim = 7'd69;
    @(negedge clock);
    load = 1'b0;
    load_trim = 7'bx;
    check(trim == 7'd69 && !busy && !done && !fail && fast,
          $sformatf("restored trim: trim %0d busy %b done %b fail %b fast %b", trim, busy, done, fail, fast));
    repeat (SETTLE - 1) @(posedge clock);
    #0.5 check(fast, $sformatf("restored trim: fast still high %0d cycles after", SETTLE - 1));
    @(posedge clock);
    #0.5 check(!fast, $sformatf("restored trim: fast low %0d cycles after", SETTLE));
    repeat (20) @(posedge clock);
    #0.5 check(trim == 7'd69 && steps == 1 && !done, $sformatf("restored trim held: trim %0d, %0d steps", trim, steps));

    // asynchronous reset in the middle of a run
    reset_n = 1'b0;
    #1 reset_n = 1'b1;
    threshold = 100;
    pulse_start();
    repeat (30) @(posedge clock);
    @(negedge clock);
    clock_enable = 1'b0;
    #1 check(busy && trim > START, "running before the reset");
    reset_n = 1'b0;
    #0.5 check(outputs_known() && trim == START && !busy && !fast && !done && !fail,
               "reset without a clock");
    clock_enable = 1'b1;

    conclude();
  end

endmodule
