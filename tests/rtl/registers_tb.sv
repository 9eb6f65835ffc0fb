`timescale 1ns / 1ps

module registers_tb;

  `include "checks.svh"

  logic        clock = 1'b0;
  logic        reset_n = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic [15:0] rdata;
  logic [5:0]  status = 6'b10_1010;
  logic [6:0]  trim = 7'd67;
  logic [4:0]  band = 5'd21;
  logic [9:0]  code = 10'd700;
  logic [3:0]  state = 4'd8;
  logic [4:0]  table_band = 5'd19;
  logic [11:0] table_code = 12'hfc3;
  logic [3:0]  n;
  logic [5:0]  gain;
  logic [1:0]  mode;
  logic [4:0]  band_override;
  logic [9:0]  code_override;
  logic [2:0]  table_index;
  logic        table_band_write;
  logic        table_code_write;
  logic [11:0] table_data;
  logic        restore;
  logic [6:0]  restore_trim;
  logic        bad_write;

  // table writes seen as strobes, which the sequencer takes
  int          band_writes = 0;
  int          code_writes = 0;
  logic [11:0] last_band_data;
  logic [11:0] last_code_data;

  always @(posedge clock) begin
    if (table_band_write) begin
      band_writes++;
      last_band_data = table_data;
    end
    if (table_code_write) begin
      code_writes++;
      last_code_data = table_data;
    end
  end

  registers dut (.*);

  always #2 clock = !clock;

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clock);
    we    = 1'b1;
    addr  = address;
    wdata = data;
    @(posedge clock);
    #1 we = 1'b0;
  endtask

  task automatic expect_read(input logic [3:0] address, input logic [15:0] expected);
    addr = address;
    #0.1 check(rdata == expected, $sformatf("register %0d reads %h, expected %h", address, rdata, expected));
  endtask

  initial begin
    #1 reset_n = 1'b0;
    #1 reset_n = 1'b1;

    // reset values
    expect_read(4'd0, 16'd15);
    expect_read(4'd1, 16'd9);
    expect_read(4'd2, 16'b10_1010);
    expect_read(4'd3, 16'd0);
    expect_read(4'd4, 16'd16);
    expect_read(4'd5, 16'd512);
    expect_read(4'd6, 16'd67);
    expect_read(4'd7, 16'd21);
    expect_read(4'd8, 16'd700);
    expect_read(4'd9, 16'd8);
    expect_read(4'd10, 16'd8);
    expect_read(4'd11, 16'd19);
    expect_read(4'd12, 16'hffc3);
    expect_read(4'd13, 16'd64);
    expect_read(4'd14, 16'd0);
    expect_read(4'd15, 16'd0);
    check(!bad_write, "no bad write after reset");
    check(table_index == 3'd0 && !restore && restore_trim == 7'd64, "table index 0, no restore, trim 64 after reset");

    // N inside and outside 8 to 15
    write(4'd0, 16'd8);
    expect_read(4'd0, 16'd8);
    write(4'd0, 16'd7);
    expect_read(4'd0, 16'd8);
    check(bad_write, "7 refused");
    write(4'd0, 16'd12);
    check(!bad_write && n == 4'd12, "12 accepted and bad_write cleared");
    write(4'd0, 16'h001f);
    check(bad_write && n == 4'd12, "31 refused, not taken as 15");
    write(4'd0, 16'h8008);
    check(bad_write && n == 4'd12, "a high bit set is refused");
    write(4'd0, 16'd15);
    check(!bad_write && n == 4'd15, "15 accepted");

    // the other writable registers and a read-only one
    write(4'd1, 16'hffff);
    check(gain == 6'd63, "gain keeps six bits");
    write(4'd3, 16'h0003);
    write(4'd4, 16'd5);
    write(4'd5, 16'd1000);
    check(mode == 2'b11 && band_override == 5'd5 && code_override == 10'd1000, "overrides written");
    write(4'd2, 16'h0000);
    expect_read(4'd2, 16'b10_1010);
    write(4'd8, 16'h0000);
    expect_read(4'd8, 16'd700);

    // the table: index from N, refused outside 8 to 15, band and code
    // passed to the sequencer as strobes with the low 12 bits
    write(4'd10, 16'd13);
    check(!bad_write && table_index == 3'd5, "table N 13 gives index 5");
    expect_read(4'd10, 16'd13);
    write(4'd10, 16'd16);
    check(bad_write && table_index == 3'd5, "table N 16 refused");
    write(4'd10, 16'd15);
    check(!bad_write && table_index == 3'd7, "table N 15 accepted and bad_write cleared");
    write(4'd11, 16'd23);
    check(band_writes == 1 && code_writes == 0 && last_band_data == 12'd23, "band write strobe");
    write(4'd12, 16'hff9c);
    check(band_writes == 1 && code_writes == 1 && last_code_data == 12'hf9c, "code write strobe with -100");
    expect_read(4'd11, 16'd19);
    table_code = 12'd700;
    expect_read(4'd12, 16'd700);

    // restore bit and trim
    write(4'd13, 16'h00c5);
    check(restore && restore_trim == 7'd69, "restore with trim 69");
    expect_read(4'd13, 16'h00c5);
    write(4'd13, 16'hff48);
    check(!restore && restore_trim == 7'd72, "restore cleared, bits above 7 ignored");
    expect_read(4'd13, 16'h0048);

    // no write without we
    @(negedge clock);
    addr  = 4'd1;
    wdata = 16'd2;
    @(posedge clock);
    #1 check(gain == 6'd63, "no write without reg_we");

    conclude();
  end

endmodule
