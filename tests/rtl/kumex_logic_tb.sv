`timescale 1ns / 1ps

module kumex_logic_tb;

  `include "checks.svh"

  logic        ref_clock;
  logic        fb;
  logic        ring_clock;
  logic        rst_n = 1'b0;
  logic        early;
  logic        ack_pll;
  logic        ack_ref;
  logic [7:0]  code;
  logic [4:0]  region;
  logic        lead;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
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

  kumex_plant plant (
    .ref_clock, .fb, .ring_clock, .early, .ack_pll, .ack_ref, .code, .region, .lead,
    .ext_on, .dac_code, .trim, .band, .p, .gate, .sel, .ref_lost
  );

  localparam logic [3:0] RUN = 4'd8;
  localparam logic [3:0] RELOCK = 4'd6;
  localparam logic [3:0] LOAD = 4'd5;
  localparam logic [3:0] FILTER = 4'd12;

  // DAC code from the controls themselves
  function automatic int dac_units();
    int units = 0;
    for (int k = 0; k < 31; k++)
      units += !unary_n[k];
    return units * 32 + int'(5'(~binary_n));
  endfunction

  // codes shown after each reference edge, newest first
  int shown [8];

  always @(posedge ref_clock) begin
    #1;
    for (int k = 7; k > 0; k--)
      shown[k] = shown[k-1];
    shown[0] = dac_units();
  end

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clock);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clock);
    reg_we = 1'b0;
  endtask

  // read a register through the port and check the masked bits
  task automatic expect_register(input logic [3:0] address, input logic [15:0] mask,
                                 input logic [15:0] expected, input string what);
    reg_addr = address;
    #0.1;
    check((reg_rdata & mask) == expected,
          $sformatf("%s: register %0d reads %b, expected %b under %b", what, address,
                    reg_rdata, expected, mask));
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clock);
    reg_addr = address;
    #0.1 data = reg_rdata;
  endtask

  // wait for lock on the PLL at the requested N, or give up
  task automatic wait_running(input real limit_ns, output real taken_ns);
    real start;
    start = $realtime;
    while ($realtime - start < limit_ns && !(dut.state == RUN && lock && sel))
      @(posedge ref_clock);
    taken_ns = $realtime - start;
  endtask

  // fb period over 32 cycles, against N times the reference
  task automatic check_frequency(input int n, input string what);
    real first;
    real period;
    @(posedge fb);
    first = $realtime;
    repeat (32) @(posedge fb);
    period = ($realtime - first) / 32.0;
    check(period > 3.96 && period < 4.04,
          $sformatf("%s: fb period %.3f ns at N = %0d", what, period, n));
  endtask

  // distance of a band's mid-code frequency from N times the reference
  function automatic real offset(input int b, input int n);
    offset = plant.F_TOP / (1.0 + plant.BAND_SLOPE * b) * (1.0 + plant.drift)
             * (1.0 + 0.01 * (int'(trim) - plant.TRIM_GOAL)) / (0.25 * n) - 1.0;
    if (offset < 0)
      offset = -offset;
  endfunction

  function automatic int best_band(input int n);
    best_band = 0;
    for (int b = 1; b < 32; b++)
      if (offset(b, n) < offset(best_band, n))
        best_band = b;
  endfunction

  // cycles in FILTER, and any of them with the bypass closed or the PFD on
  int filter_cycles;
  bit filter_disturbed;

  always @(negedge ref_clock)
    if (dut.state == FILTER) begin
      filter_cycles++;
      if (fast || gate)
        filter_disturbed = 1'b1;
    end

  // progress, one line a state change
  always @(dut.state or lock)
    $display("%0.0f ns: state %0d, N %0d, band %0d, code %0d, lock %b, sel %b", $realtime,
             dut.state, dut.n, band, accumulator[15:6], lock, sel);

  task automatic cold_start(input int n, input string what);
    real taken;
    rst_n = 1'b0;
    plant.reference_on = 1'b1;
    plant.stuck = -1;
    plant.drift = 0.0;
    filter_cycles = 0;
    filter_disturbed = 1'b0;
    #20 rst_n = 1'b1;
    repeat (3) @(posedge ref_clock);
    if (n != 15)
      write(4'd0, 16'(n));
    wait_running(40000.0, taken);
    check(dut.state == RUN && lock && sel, $sformatf("%s: running after %.0f ns", what, taken));
    check(filter_cycles == dut.steps.FILTER_CYCLES && !filter_disturbed,
          $sformatf("%s: %0d cycles with the bypass open before the search, fast or gate high in them %b",
                    what, filter_cycles, filter_disturbed));
    expect_register(4'd2, 16'hffff, 16'b01_0011, what);
    check(trim >= 7'd66 && trim <= 7'd68, $sformatf("%s: trim %0d", what, trim));
    check(!fast && gate, $sformatf("%s: fast %b gate %b", what, fast, gate));
    // one count of the 64-cycle window is 1.6% of the target
    for (int k = 8; k <= 15; k++)
      check(offset(dut.steps.stored_band[k - 8], k) <= offset(best_band(k), k) + 0.016,
            $sformatf("%s: band %0d stored for N = %0d, nearest at mid code is %0d", what,
                      dut.steps.stored_band[k - 8], k, best_band(k)));
    check_frequency(n, what);
  endtask

  task automatic change(input int from, input int to);
    real taken;
    real loaded;
    real requested;
    bit  left;
    bit  extension;
    bit  early_lock;
    write(4'd0, 16'(to));
    requested = $realtime;
    left = 1'b0;
    extension = 1'b0;
    loaded = -1.0;
    early_lock = 1'b0;
    fork
      begin
        while (!(dut.state == RUN && lock && sel && p == 3'(to - 8))) begin
          @(posedge ref_clock);
          if (!sel)
            left = 1'b1;
          if (dut.state == RELOCK && ext_on)
            extension = 1'b1;
          if (dut.state == LOAD)
            loaded = $realtime;
          #1 if (lock && (loaded < 0.0 || $realtime - loaded < 64 * 4.0))
            early_lock = 1'b1;
        end
      end
      #4000;
    join_any
    disable fork;
    taken = $realtime;
    check(dut.state == RUN && lock && sel && p == 3'(to - 8),
          $sformatf("N %0d to %0d: back on the PLL and locked", from, to));
    check(left, $sformatf("N %0d to %0d: tile on the reference during the change", from, to));
    check(extension, $sformatf("N %0d to %0d: extension on after the load", from, to));
    check(!early_lock, $sformatf("N %0d to %0d: no lock reported before 64 cycles after the load", from, to));
    check(taken - requested < 2000.0,
          $sformatf("N %0d to %0d: back on the PLL %.0f ns after the write", from, to, taken - requested));
    check_frequency(to, $sformatf("N %0d to %0d", from, to));
  endtask

  // the flag within two periods of the first missing edge, and what it does
  task automatic lose_reference(input string what, input int held);
    real last;
    real flagged;
    plant.reference_on = 1'b0;
    @(negedge ref_clock);
    last = plant.last_ref_edge;
    fork
      wait (ref_lost);
      #40;
    join_any
    disable fork;
    flagged = $realtime;
    check(ref_lost && flagged - (last + 4.0) <= 8.0,
          $sformatf("%s: flagged %.2f ns after the first missing edge", what, flagged - last - 4.0));
    #0.5;
    check(!gate && sel, $sformatf("%s: gate %b sel %b", what, gate, sel));
    check(dac_units() == held && dac_code == 10'(held),
          $sformatf("%s: DAC holds %0d and dac_code %0d, expected %0d", what, dac_units(), dac_code, held));
    #2000;
    check(dac_units() == held, $sformatf("%s: DAC still %0d after 2 us", what, dac_units()));
    expect_register(4'd2, 16'h0008, 16'h0008, $sformatf("%s: ref_lost in status", what));
  endtask

  initial begin
    int loaded;

    // cold start at N = 15, then changes of N on the same run
    cold_start(15, "cold start at 15");
    change(15, 8);
    change(8, 9);
    change(9, 8);
    change(8, 15);

    // a refused write
    write(4'd0, 16'd3);
    expect_register(4'd0, 16'hffff, 16'd15, "N after a write of 3");
    expect_register(4'd2, 16'hffff, 16'b11_0011, "status after a bad write");
    repeat (100) @(posedge ref_clock);
    check(dut.state == RUN && lock && p == 3'd7, "still locked at 15 after a bad write");
    write(4'd0, 16'd16);
    expect_register(4'd0, 16'hffff, 16'd15, "N after a write of 16");
    write(4'd1, 16'd12);
    expect_register(4'd1, 16'hffff, 16'd12, "gain written");
    expect_register(4'd2, 16'h0020, 16'h0020, "bad_write kept until N is written");
    check(dut.datapath.gain == 6'd12, "gain reaches the accumulator");
    write(4'd1, 16'd9);

    // reference lost in lock
    repeat (10) @(posedge ref_clock);
    #1 lose_reference("loss in lock", shown[4]);

    // reference lost during a change of N from 8 to 15
    cold_start(8, "cold start at 8");
    write(4'd0, 16'd15);
    wait (dut.state == RELOCK);
    loaded = dut.steps.preset_code;
    repeat (6) @(posedge ref_clock);
    #1 lose_reference("loss during a change", loaded);
    check(p == 3'd7 && band == dut.steps.stored_band[7], $sformatf("loaded N and band kept: p %0d band %0d", p, band));

    // a calibration that cannot succeed
    rst_n = 1'b0;
    plant.reference_on = 1'b1;
    plant.stuck = 1;
    #20 rst_n = 1'b1;
    wait (cal_fail);
    repeat (300) @(posedge ref_clock);
    check(cal_fail && !sel && !lock && !gate && trim == 7'd127,
          $sformatf("failed calibration: cal_fail %b sel %b lock %b trim %0d", cal_fail, sel, lock, trim));
    expect_register(4'd2, 16'hffff, 16'b00_0100, "status after the failed calibration");

    // the backstop when the ring drifts until the code nears an end
    cold_start(12, "cold start at 12");
    begin
      bit left;
      bit recalibrated;
      real taken;
      left = 1'b0;
      recalibrated = 1'b0;
      fork
        forever begin
          #100 plant.drift = plant.drift + 0.0005;
          if (plant.drift > 0.2)
            plant.drift = 0.2;
        end
        begin
          wait (!sel);
          left = 1'b1;
          wait (dut.calibration.busy);
          recalibrated = 1'b1;
        end
        #30000;
      join_any
      disable fork;
      check(left && recalibrated, "backstop: tile to the reference and calibration again");
      wait_running(40000.0, taken);
      check(dut.state == RUN && lock && sel, $sformatf("backstop: running again after %.0f ns", taken));
      check(accumulator[15:6] > 10'd128 && accumulator[15:6] < 10'd895,
            $sformatf("backstop: code %0d back inside the window", accumulator[15:6]));
      check_frequency(12, "after the backstop");
    end

    // A warm start: the trim and table read after a cold start at 15, written
    // back after a reset with the restore bit, lock at N = 11 from the table.
    cold_start(15, "cold start before the restore");
    begin
      logic [15:0] data;
      logic [6:0]  saved_trim;
      logic [4:0]  saved_band [8];
      logic [15:0] saved_code [8];
      bit          searched;
      bit          calibrated;
      bit          trim_moved;
      int          bands_seen;
      int          loaded_band;
      int          loaded_code;
      real         released;
      real         taken;
      read_register(4'd6, data);
      saved_trim = data[6:0];
      for (int k = 8; k <= 15; k++) begin
        write(4'd10, 16'(k));
        read_register(4'd11, data);
        saved_band[k - 8] = data[4:0];
        read_register(4'd12, data);
        saved_code[k - 8] = data;
        check(saved_band[k - 8] == dut.steps.stored_band[k - 8]
              && saved_code[k - 8] == 16'(signed'(dut.steps.stored_code[k - 8])),
              $sformatf("restore: table of N = %0d reads band %0d code %0d", k,
                        saved_band[k - 8], $signed(saved_code[k - 8])));
      end

      rst_n = 1'b0;
      plant.drift = 0.0;
      #20 rst_n = 1'b1;
      released = $realtime;
      repeat (3) @(posedge ref_clock);
      for (int k = 8; k <= 15; k++) begin
        write(4'd10, 16'(k));
        write(4'd11, 16'(saved_band[k - 8]));
        write(4'd12, saved_code[k - 8]);
      end
      write(4'd0, 16'd11);
      write(4'd13, {8'd0, 1'b1, saved_trim});
      check(dut.state == 4'd0, $sformatf("restore: the table written within BIAS, state %0d", dut.state));
      for (int k = 8; k <= 15; k++)
        check(dut.steps.stored_band[k - 8] == saved_band[k - 8]
              && 16'(signed'(dut.steps.stored_code[k - 8])) == saved_code[k - 8],
              $sformatf("restore: table of N = %0d written back", k));

      searched = 1'b0;
      calibrated = 1'b0;
      trim_moved = 1'b0;
      bands_seen = 0;
      loaded_band = -1;
      loaded_code = -1;
      fork
        while (!(dut.state == RUN && lock && sel)) begin
          @(posedge ref_clock);
          #0.5;
          if (dut.state == 4'd1 || dut.state == 4'd2 || dut.state == 4'd3 || dut.state == FILTER)
            searched = 1'b1;
          if (dut.calibration.busy)
            calibrated = 1'b1;
          if (dut.state != 4'd0 && dut.state != 4'd11 && trim != saved_trim)
            trim_moved = 1'b1;
          if (dut.state == RELOCK && loaded_band < 0) begin
            loaded_band = dut.steps.band;
            loaded_code = dut.steps.preset_code;
          end
        end
        #10000;
      join_any
      disable fork;
      taken = $realtime - released;
      check(dut.state == RUN && lock && sel && p == 3'd3,
            $sformatf("restore: running at N = 11 %.0f ns after reset", taken));
      check(taken < 3000.0, $sformatf("restore: lock %.0f ns after reset", taken));
      check(!searched && !calibrated, "restore: no calibration and no band search");
      check(!trim_moved && trim == saved_trim, $sformatf("restore: trim %0d, restored %0d", trim, saved_trim));
      check(loaded_band == saved_band[3] && loaded_code == int'(saved_code[3]),
            $sformatf("restore: loaded band %0d code %0d, table band %0d code %0d", loaded_band,
                      loaded_code, saved_band[3], saved_code[3]));
      check(band == saved_band[3], $sformatf("restore: band %0d in lock", band));
      expect_register(4'd2, 16'hffff, 16'b01_0001, "status after the restore");
      check_frequency(11, "after the restore");

      // the table takes no write outside BIAS
      write(4'd10, 16'd8);
      write(4'd11, 16'd3);
      write(4'd12, 16'd1000);
      check(dut.steps.stored_band[0] == saved_band[0]
            && 16'(signed'(dut.steps.stored_code[0])) == saved_code[0],
            "restore: no table write outside BIAS");
      change(11, 14);
    end

    // a chip that never writes the restore registers cold starts as before
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (260) @(posedge ref_clock);
    #0.5 check(dut.state == 4'd1 && dut.calibration.busy, $sformatf("no restore: state %0d after BIAS", dut.state));

    conclude();
  end

endmodule
