`timescale 1ns / 1ps

module sequencer #(
  parameter int BIAS_CYCLES   = 250,
  parameter int LOCK_TIMEOUT  = 1024,
  // When the bypass opens, the capacitor's gate leakage through the filter
  // resistor moves the tail current by up to 1.5% with the filter's time
  // constant, at most 2.93 us (ff, -40 C, rscale 1.15). About three time
  // constants leave 2 to 3 DAC LSB of that creep for the band searches and
  // the stored codes.
  parameter int FILTER_CYCLES = 2250
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [3:0]  n_request,
  input  logic        frozen,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        cal_fast,
  input  logic        search_done,
  input  logic [4:0]  search_band,
  input  logic        lock_detected,
  input  logic        on_pll,
  input  logic        on_ref,
  input  logic [9:0]  code,
  input  logic        restore,
  input  logic [2:0]  table_index,
  input  logic        table_band_write,
  input  logic        table_code_write,
  input  logic [11:0] table_data,
  output logic [4:0]  table_band,
  output logic [11:0] table_code,
  output logic        trim_load,
  output logic        cal_start,
  output logic        search_start,
  output logic        searching,
  output logic [3:0]  n,
  output logic [4:0]  band,
  output logic        load,
  output logic [9:0]  preset_code,
  output logic        gate,
  output logic        bias_fast,
  output logic        request_pll,
  output logic        armed,
  output logic        keep_loaded,
  output logic        lock_clear,
  output logic        lock,
  output logic [3:0]  state
);

  localparam logic [3:0] BIAS       = 4'd0;
  localparam logic [3:0] CALIBRATE  = 4'd1;
  localparam logic [3:0] SEARCH     = 4'd2;
  localparam logic [3:0] SHORT_LOCK = 4'd3;
  localparam logic [3:0] SWITCH_REF = 4'd4;
  localparam logic [3:0] LOAD       = 4'd5;
  localparam logic [3:0] RELOCK     = 4'd6;
  localparam logic [3:0] SWITCH_PLL = 4'd7;
  localparam logic [3:0] RUN        = 4'd8;
  localparam logic [3:0] FAILED     = 4'd9;
  localparam logic [3:0] LOST       = 4'd10;
  localparam logic [3:0] RESTORE    = 4'd11;
  localparam logic [3:0] FILTER     = 4'd12;

  // the DAC window outside which a band is left, and the hysteresis of the
  // recalibration backstop
  localparam logic [9:0]        MID_CODE  = 10'd512;
  localparam logic signed [12:0] LOW_EDGE  = 13'sd64;
  localparam logic signed [12:0] HIGH_EDGE = 13'sd959;
  localparam logic [9:0]        LOW_REARM  = 10'd128;
  localparam logic [9:0]        HIGH_REARM = 10'd895;

  localparam int LONGEST     = BIAS_CYCLES > LOCK_TIMEOUT ? BIAS_CYCLES : LOCK_TIMEOUT;
  localparam int TIMER_WIDTH = $clog2((LONGEST > FILTER_CYCLES ? LONGEST : FILTER_CYCLES) + 1);

  logic [TIMER_WIDTH-1:0] timer;
  logic                   entered;
  logic                   recalibrate;
  logic                   backstop_armed;
  logic                   moved;
  logic                   restored;
  logic [4:0]             stored_band [8];
  logic signed [11:0]     stored_code [8];
  logic signed [11:0]     drift;
  logic signed [12:0]     drift_now;
  logic signed [12:0]     load_code;
  logic [2:0]             here;
  logic [2:0]             there;

  assign here      = n[2:0];
  assign there     = n_request[2:0];
  // a restored table has no present N whose drift it could carry
  assign drift_now = restored ? 13'sd0 : 13'(signed'({2'b00, code})) - 13'(stored_code[here]);
  assign load_code = 13'(stored_code[there]) + drift_now;

  assign table_band = stored_band[table_index];
  assign table_code = stored_code[table_index];

  // lock is reported only at the requested N, and not on the edge that
  // clears the detector
  assign lock = lock_detected && !lock_clear && !load
                && (state == RELOCK || state == SWITCH_PLL || state == RUN);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state          <= BIAS;
      timer          <= TIMER_WIDTH'(BIAS_CYCLES - 1);
      entered        <= 1'b0;
      recalibrate    <= 1'b0;
      backstop_armed <= 1'b1;
      moved          <= 1'b0;
      restored       <= 1'b0;
      n              <= 4'd15;
      band           <= 5'd16;
      load           <= 1'b1;
      preset_code    <= MID_CODE;
      gate           <= 1'b0;
      bias_fast      <= 1'b1;
      request_pll    <= 1'b0;
      armed          <= 1'b0;
      keep_loaded    <= 1'b0;
      lock_clear     <= 1'b1;
      cal_start      <= 1'b0;
      trim_load      <= 1'b0;
      search_start   <= 1'b0;
      searching      <= 1'b0;
      drift          <= '0;
      for (int k = 0; k < 8; k++) begin
        stored_band[k] <= 5'd16;
        stored_code[k] <= 12'sd512;
      end
    end else begin
      cal_start    <= 1'b0;
      trim_load    <= 1'b0;
      search_start <= 1'b0;
      lock_clear   <= 1'b0;

      if (frozen && state != LOST) begin
        // reference lost: hold everything as it is
        state <= LOST;
        gate  <= 1'b0;
      end else
      case (state)
        // Bias settles with the vtail filter bypassed. The table takes
        // writes only here, and the restore bit is read as BIAS ends.
        BIAS: begin
          lock_clear <= 1'b1;
          if (table_band_write)
            stored_band[table_index] <= table_data[4:0];
          if (table_code_write)
            stored_code[table_index] <= table_data;
          if (timer == '0) begin
            entered   <= 1'b0;
            bias_fast <= 1'b0;
            if (restore) begin
              state     <= RESTORE;
              trim_load <= 1'b1;
            end else begin
              state     <= CALIBRATE;
              cal_start <= 1'b1;
            end
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // the restored trim settles with the filter bypassed, as after a
        // calibration, then the requested N loads from the restored table
        RESTORE: begin
          lock_clear <= 1'b1;
          entered    <= 1'b1;
          if (entered && !cal_fast) begin
            armed    <= 1'b1;
            restored <= 1'b1;
            drift    <= '0;
            state    <= LOAD;
          end
        end

        // trim, with the filter bypassed until it settles
        CALIBRATE: begin
          gate        <= 1'b0;
          load        <= 1'b1;
          preset_code <= MID_CODE;
          lock_clear  <= 1'b1;
          entered     <= 1'b1;
          if (entered && cal_fail) begin
            state <= FAILED;
          end else if (entered && cal_done && !cal_fast) begin
            armed <= 1'b1;
            timer <= TIMER_WIDTH'(FILTER_CYCLES - 1);
            state <= FILTER;
          end
        end

        // the filter settles with the bypass open before any band is searched
        FILTER: begin
          gate        <= 1'b0;
          load        <= 1'b1;
          preset_code <= MID_CODE;
          lock_clear  <= 1'b1;
          if (timer == '0) begin
            state        <= SEARCH;
            n            <= 4'd8;
            search_start <= 1'b1;
            searching    <= 1'b1;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // band at mid code for this N
        SEARCH: begin
          gate       <= 1'b0;
          load       <= 1'b1;
          lock_clear <= 1'b1;
          if (search_done) begin
            searching  <= 1'b0;
            band       <= search_band;
            load       <= 1'b0;
            gate       <= 1'b1;
            lock_clear <= 1'b1;
            timer      <= TIMER_WIDTH'(LOCK_TIMEOUT - 1);
            state      <= SHORT_LOCK;
          end
        end

        // a short lock stores band and code for this N
        SHORT_LOCK:
          if (lock_detected || timer == '0) begin
            stored_band[here] <= band;
            stored_code[here] <= 12'(signed'({2'b00, code}));
            if (n == 4'd15) begin
              drift <= '0;
              state <= LOAD;
            end else begin
              n            <= n + 4'd1;
              gate         <= 1'b0;
              load         <= 1'b1;
              preset_code  <= MID_CODE;
              search_start <= 1'b1;
              searching    <= 1'b1;
              state        <= SEARCH;
            end
          end else begin
            timer <= timer - 1'b1;
          end

        // the tile moves to the reference before anything changes
        SWITCH_REF: begin
          request_pll <= 1'b0;
          lock_clear  <= 1'b1;
          if (on_ref && !request_pll) begin
            if (recalibrate) begin
              recalibrate <= 1'b0;
              gate        <= 1'b0;
              load        <= 1'b1;
              preset_code <= MID_CODE;
              cal_start   <= 1'b1;
              entered     <= 1'b0;
              state       <= CALIBRATE;
            end else begin
              state <= LOAD;
            end
          end
        end

        // The stored band and code of the new N, shifted by the drift of the
        // present N since its own code was stored, load on one edge with N.
        // A code near either end of the DAC takes the neighbouring band.
        LOAD: begin
          drift       <= 12'(drift_now);
          n           <= n_request;
          moved       <= 1'b0;
          restored    <= 1'b0;
          load        <= 1'b1;
          keep_loaded <= 1'b1;
          lock_clear  <= 1'b1;
          if (load_code < LOW_EDGE && stored_band[there] != 5'd31) begin
            band        <= stored_band[there] + 5'd1;
            preset_code <= MID_CODE;
            moved       <= 1'b1;
          end else if (load_code > HIGH_EDGE && stored_band[there] != 5'd0) begin
            band        <= stored_band[there] - 5'd1;
            preset_code <= MID_CODE;
            moved       <= 1'b1;
          end else begin
            band        <= stored_band[there];
            preset_code <= load_code < LOW_EDGE ? 10'd0 : load_code > 13'sd1023 ? 10'd1023 : 10'(load_code);
          end
          state <= RELOCK;
        end

        RELOCK: begin
          load <= 1'b0;
          gate <= 1'b1;
          if (lock_detected && !load && !lock_clear) begin
            if (!moved && code < 10'(LOW_EDGE) && band != 5'd31) begin
              band        <= band + 5'd1;
              preset_code <= MID_CODE;
              load        <= 1'b1;
              lock_clear  <= 1'b1;
              moved       <= 1'b1;
            end else if (!moved && code > 10'(HIGH_EDGE) && band != 5'd0) begin
              band        <= band - 5'd1;
              preset_code <= MID_CODE;
              load        <= 1'b1;
              lock_clear  <= 1'b1;
              moved       <= 1'b1;
            end else begin
              stored_band[here] <= band;
              stored_code[here] <= 12'(13'(signed'({2'b00, code})) - 13'(drift));
              keep_loaded       <= 1'b0;
              request_pll       <= 1'b1;
              state             <= SWITCH_PLL;
            end
          end
        end

        SWITCH_PLL:
          if (on_pll)
            state <= RUN;

        // An N change, or the backstop when the code nears either end. The
        // backstop does not wait for lock, because a code held at an end of
        // the DAC loses lock and would otherwise stay there.
        RUN: begin
          if (lock_detected && code >= LOW_REARM && code <= HIGH_REARM)
            backstop_armed <= 1'b1;
          if (n_request != n) begin
            state <= SWITCH_REF;
          end else if (backstop_armed && (code < 10'(LOW_EDGE) || code > 10'(HIGH_EDGE))) begin
            backstop_armed <= 1'b0;
            recalibrate    <= 1'b1;
            state          <= SWITCH_REF;
          end
        end

        FAILED: begin
          lock_clear  <= 1'b1;
          gate        <= 1'b0;
          request_pll <= 1'b0;
          load        <= 1'b1;
          preset_code <= MID_CODE;
        end

        LOST:
          gate <= 1'b0;

        default:
          state <= FAILED;
      endcase
    end

endmodule
