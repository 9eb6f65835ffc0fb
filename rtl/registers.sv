`timescale 1ns / 1ps

module registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  input  logic [5:0]  status,
  input  logic [6:0]  trim,
  input  logic [4:0]  band,
  input  logic [9:0]  code,
  input  logic [3:0]  state,
  input  logic [4:0]  table_band,
  input  logic [11:0] table_code,
  output logic [3:0]  n,
  output logic [5:0]  gain,
  output logic [1:0]  mode,
  output logic [4:0]  band_override,
  output logic [9:0]  code_override,
  output logic [2:0]  table_index,
  output logic        table_band_write,
  output logic        table_code_write,
  output logic [11:0] table_data,
  output logic        restore,
  output logic [6:0]  restore_trim,
  output logic        bad_write
);

  localparam logic [3:0] N_ADDR             = 4'd0;
  localparam logic [3:0] GAIN_ADDR          = 4'd1;
  localparam logic [3:0] STATUS_ADDR        = 4'd2;
  localparam logic [3:0] MODE_ADDR          = 4'd3;
  localparam logic [3:0] BAND_OVERRIDE_ADDR = 4'd4;
  localparam logic [3:0] CODE_OVERRIDE_ADDR = 4'd5;
  localparam logic [3:0] TRIM_ADDR          = 4'd6;
  localparam logic [3:0] BAND_ADDR          = 4'd7;
  localparam logic [3:0] CODE_ADDR          = 4'd8;
  localparam logic [3:0] STATE_ADDR         = 4'd9;
  localparam logic [3:0] TABLE_N_ADDR       = 4'd10;
  localparam logic [3:0] TABLE_BAND_ADDR    = 4'd11;
  localparam logic [3:0] TABLE_CODE_ADDR    = 4'd12;
  localparam logic [3:0] RESTORE_ADDR       = 4'd13;

  logic [3:0]  table_n;
  logic [15:0] table_code_wide;

  // the stored table lives in the sequencer, which takes a write only in BIAS
  assign table_index      = table_n[2:0];
  assign table_band_write = we && addr == TABLE_BAND_ADDR;
  assign table_code_write = we && addr == TABLE_CODE_ADDR;
  assign table_data       = wdata[11:0];
  assign table_code_wide  = 16'(signed'(table_code));

  // writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      n             <= 4'd15;
      gain          <= 6'd9;
      mode          <= '0;
      band_override <= 5'd16;
      code_override <= 10'd512;
      table_n       <= 4'd8;
      restore       <= 1'b0;
      restore_trim  <= 7'd64;
      bad_write     <= 1'b0;
    end else if (we) begin
      case (addr)
        N_ADDR:
          if (wdata >= 16'd8 && wdata <= 16'd15) begin
            n         <= wdata[3:0];
            bad_write <= 1'b0;
          end else begin
            bad_write <= 1'b1;
          end
        GAIN_ADDR:          gain          <= wdata[5:0];
        MODE_ADDR:          mode          <= wdata[1:0];
        BAND_OVERRIDE_ADDR: band_override <= wdata[4:0];
        CODE_OVERRIDE_ADDR: code_override <= wdata[9:0];
        TABLE_N_ADDR:
          if (wdata >= 16'd8 && wdata <= 16'd15) begin
            table_n   <= wdata[3:0];
            bad_write <= 1'b0;
          end else begin
            bad_write <= 1'b1;
          end
        RESTORE_ADDR: begin
          restore      <= wdata[7];
          restore_trim <= wdata[6:0];
        end
        default: ;
      endcase
    end

  // reads
  always_comb
    case (addr)
      N_ADDR:             rdata = {12'd0, n};
      GAIN_ADDR:          rdata = {10'd0, gain};
      STATUS_ADDR:        rdata = {10'd0, status};
      MODE_ADDR:          rdata = {14'd0, mode};
      BAND_OVERRIDE_ADDR: rdata = {11'd0, band_override};
      CODE_OVERRIDE_ADDR: rdata = {6'd0, code_override};
      TRIM_ADDR:          rdata = {9'd0, trim};
      BAND_ADDR:          rdata = {11'd0, band};
      CODE_ADDR:          rdata = {6'd0, code};
      STATE_ADDR:         rdata = {12'd0, state};
      TABLE_N_ADDR:       rdata = {12'd0, table_n};
      TABLE_BAND_ADDR:    rdata = {11'd0, table_band};
      TABLE_CODE_ADDR:    rdata = table_code_wide;
      RESTORE_ADDR:       rdata = {8'd0, restore, restore_trim};
      default:            rdata = '0;
    endcase

endmodule
