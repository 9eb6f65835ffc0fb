`timescale 1ns / 1ps

module kumex_logic (
  input  logic        ref_clock,
  input  logic        fb,
  input  logic        ring_clock,
  input  logic        rst_n,
  input  logic        early,
  input  logic        ack_pll,
  input  logic        ack_ref,
  input  logic [7:0]  code,
  input  logic [4:0]  region,
  input  logic        lead,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        ext_on,
  output logic [30:0] unary_n,
  output logic [4:0]  binary_n,
  output logic [9:0]  dac_code,
  output logic [15:0] accumulator,
  output logic [6:0]  trim,
  output logic [4:0]  band,
  output logic [2:0]  p,
  output logic        gate,
  output logic        fast,
  output logic        sel,
  output logic        lock,
  output logic        ref_lost,
  output logic        cal_fail
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [3:0]  n_request;
  logic [5:0]  gain;
  logic [1:0]  mode;
  logic [4:0]  band_override;
  logic [9:0]  code_override;
  logic        bad_write;
  logic [2:0]  table_index;
  logic        table_band_write;
  logic        table_code_write;
  logic [11:0] table_data;
  logic [4:0]  table_band;
  logic [11:0] table_code;
  logic        restore;
  logic [6:0]  restore_trim;
  logic        trim_load;
  logic [5:0]  status;
  logic [3:0]  state;
  logic        cal_start;
  logic        cal_fast;
  logic        cal_done;
  logic        search_start;
  logic        search_done;
  logic        searching;
  logic [4:0]  search_band;
  logic [7:0]  count_gray;
  logic        lock_detected;
  logic        lock_clear;
  logic        request_pll;
  logic        sel_request;
  logic        on_pll;
  logic        on_ref;
  logic        armed;
  logic        keep_loaded;
  logic        frozen;
  logic        lost;
  logic [3:0]  n;
  logic [4:0]  sequencer_band;
  logic        load;
  logic [9:0]  preset_code;
  logic        sequencer_gate;
  logic        bias_fast;
  logic [9:0]  next_code;
  logic [30:0] unary_n_live;
  logic [4:0]  binary_n_live;
  logic [4:0]  band_stage;
  logic [3:0]  n_stage;
  logic        searching_stage;
  logic [5:0]  n_wide;
  logic [5:0]  limit;

  // observed only in simulation
  /* verilator lint_off UNUSEDSIGNAL */
  logic        cal_busy;
  logic        search_busy;
  logic [5:0]  residue;
  /* verilator lint_on UNUSEDSIGNAL */

  // reset asserts at once and releases on the second clock edge
  always_ff @(posedge ref_clock or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  registers control (
    .clock            (ref_clock),
    .reset_n          (reset_n),
    .we               (reg_we),
    .addr             (reg_addr),
    .wdata            (reg_wdata),
    .rdata            (reg_rdata),
    .status           (status),
    .trim             (trim),
    .band             (band),
    .code             (accumulator[15:6]),
    .state            (state),
    .table_band       (table_band),
    .table_code       (table_code),
    .n                (n_request),
    .gain             (gain),
    .mode             (mode),
    .band_override    (band_override),
    .code_override    (code_override),
    .table_index      (table_index),
    .table_band_write (table_band_write),
    .table_code_write (table_code_write),
    .table_data       (table_data),
    .restore          (restore),
    .restore_trim     (restore_trim),
    .bad_write        (bad_write)
  );

  assign status = {bad_write, on_pll, ref_lost, cal_fail, cal_done, lock};

  sequencer steps (
    .clock            (ref_clock),
    .reset_n          (reset_n),
    .n_request        (n_request),
    .frozen           (lost),
    .cal_done         (cal_done),
    .cal_fail         (cal_fail),
    .cal_fast         (cal_fast),
    .search_done      (search_done),
    .search_band      (search_band),
    .lock_detected    (lock_detected),
    .on_pll           (on_pll),
    .on_ref           (on_ref),
    .code             (accumulator[15:6]),
    .restore          (restore),
    .table_index      (table_index),
    .table_band_write (table_band_write),
    .table_code_write (table_code_write),
    .table_data       (table_data),
    .table_band       (table_band),
    .table_code       (table_code),
    .trim_load        (trim_load),
    .cal_start        (cal_start),
    .search_start     (search_start),
    .searching        (searching),
    .n                (n),
    .band             (sequencer_band),
    .load             (load),
    .preset_code      (preset_code),
    .gate             (sequencer_gate),
    .bias_fast        (bias_fast),
    .request_pll      (request_pll),
    .armed            (armed),
    .keep_loaded      (keep_loaded),
    .lock_clear       (lock_clear),
    .lock             (lock),
    .state            (state)
  );

  trim_calibration calibration (
    .clock     (ref_clock),
    .reset_n   (reset_n),
    .start     (cal_start),
    .load      (trim_load),
    .load_trim (restore_trim),
    .early     (early),
    .trim      (trim),
    .fast      (cal_fast),
    .busy      (cal_busy),
    .done      (cal_done),
    .fail      (cal_fail)
  );

  assign fast = cal_fast || bias_fast;

  band_counter counter (
    .fb    (fb),
    .rst_n (rst_n),
    .gray  (count_gray)
  );

  band_search search (
    .clock      (ref_clock),
    .reset_n    (reset_n),
    .start      (search_start),
    .count_gray (count_gray),
    .band       (search_band),
    .busy       (search_busy),
    .done       (search_done)
  );

  loop_logic datapath (
    .clock          (ref_clock),
    .rst_n          (rst_n),
    .code           (code),
    .region         (region),
    .lead           (lead),
    .load           (load || mode[1]),
    .preset         ({mode[1] ? code_override : preset_code, 6'd0}),
    .preset_residue (6'd0),
    .gain           (gain),
    .ext_on         (ext_on),
    .unary_n        (unary_n_live),
    .binary_n       (binary_n_live),
    .accumulator    (accumulator),
    .dac_code       (next_code),
    .residue        (residue)
  );

  lock_detector lock_detect (
    .clock   (ref_clock),
    .reset_n (reset_n),
    .clear   (lock_clear),
    .code    (code),
    .lock    (lock_detected)
  );

  // Band and N reach the ring and divider on the edge at which the DAC shows
  // a code loaded with them. The divider retimes p on its rising fb edge, so p
  // changes on the falling reference edge half a cycle before that.
  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      band_stage      <= 5'd16;
      band            <= 5'd16;
      n_stage         <= 4'd15;
      searching_stage <= 1'b0;
    end else begin
      band_stage      <= mode[0] ? band_override : searching ? search_band : sequencer_band;
      band            <= band_stage;
      n_stage         <= n;
      searching_stage <= searching;
    end

  always_ff @(negedge ref_clock or negedge reset_n)
    if (!reset_n)
      p <= 3'd7;
    else
      p <= n_stage[2:0];

  // Ceil(1.5 N) ring cycles between reference edges. A band search starts
  // every N at band 16, near 2 GHz, so while it runs the limit is that of
  // N = 12 at most, which still allows the highest target and its neighbour.
  assign n_wide = searching_stage && n_stage > 4'd12 ? 6'd12 : {2'b00, n_stage};
  assign limit  = (6'd3 * n_wide + 6'd1) >> 1;

  loss_detector loss (
    .ref_clock  (ref_clock),
    .reset_n    (reset_n),
    .ring_clock (ring_clock),
    .rst_n      (rst_n),
    .armed      (armed),
    .limit      (limit),
    .ref_lost   (ref_lost)
  );

  dac_hold hold (
    .clock         (ref_clock),
    .reset_n       (reset_n),
    .ref_lost      (ref_lost),
    .keep_loaded   (keep_loaded),
    .loaded_code   (preset_code),
    .next_code     (next_code),
    .unary_n_live  (unary_n_live),
    .binary_n_live (binary_n_live),
    .unary_n       (unary_n),
    .binary_n      (binary_n),
    .code          (dac_code),
    .frozen        (frozen)
  );

  synchroniser lost_sync (
    .clock   (ref_clock),
    .reset_n (reset_n),
    .in      (frozen),
    .out     (lost)
  );

  clock_handshake handshake (
    .clock       (ref_clock),
    .reset_n     (reset_n),
    .request_pll (request_pll),
    .ack_pll     (ack_pll),
    .ack_ref     (ack_ref),
    .sel         (sel_request),
    .on_pll      (on_pll),
    .on_ref      (on_ref)
  );

  // the flag acts without a reference edge
  assign gate = sequencer_gate && !ref_lost;
  assign sel  = sel_request || ref_lost;

endmodule
