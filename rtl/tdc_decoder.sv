`timescale 1ns / 1ps

module tdc_decoder (
  input  logic              clock,
  input  logic              reset_n,
  input  logic [7:0]        code,
  input  logic [4:0]        region,
  input  logic              lead,
  input  logic              ext_on,
  output logic signed [8:0] error,
  output logic              saturated
);

  // Every assumption about the TDC outputs sits in this module. The flash count
  // grows with the delay of fb after ref (stage k passed at the stop edge), lead
  // is high when ref came first, and region[k] is high when extension unit k,
  // of delay 2^k Tu, ran out before the second edge. The outputs of one
  // measurement are sampled on the next rising clock edge.
  localparam logic [3:0] FLASH_ZERO = 4'd4;

  // magnitude of a region in flash steps, by the count of units passed
  function automatic logic [7:0] region_steps(input logic [2:0] passed);
    case (passed)
      3'd0:    region_steps = 8'd4;
      3'd1:    region_steps = 8'd8;
      3'd2:    region_steps = 8'd16;
      3'd3:    region_steps = 8'd32;
      3'd4:    region_steps = 8'd64;
      default: region_steps = 8'd128;
    endcase
  endfunction

  function automatic logic [3:0] count_ones(input logic [7:0] bits);
    count_ones = '0;
    for (int k = 0; k < 8; k++)
      count_ones = count_ones + {3'b000, bits[k]};
  endfunction

  logic [7:0] code_sample;
  logic [4:0] region_sample;
  logic       lead_sample;

  // sample the tdc
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      code_sample   <= 8'b0000_1111;
      region_sample <= '0;
      lead_sample   <= 1'b0;
    end else begin
      code_sample   <= code;
      region_sample <= region;
      lead_sample   <= lead;
    end

  logic [3:0]        flash_count;
  logic [2:0]        region_count;
  logic signed [8:0] flash_error;
  logic signed [8:0] region_error;

  // decode flash and extension
  always_comb begin
    flash_count  = count_ones(code_sample);
    region_count = 3'(count_ones({3'b000, region_sample}));
    flash_error  = 9'(signed'({1'b0, flash_count})) - 9'(signed'({1'b0, FLASH_ZERO}));
    region_error = lead_sample ? signed'({1'b0, region_steps(region_count)})
                               : -signed'({1'b0, region_steps(region_count)});
    saturated    = flash_count == 4'd0 || flash_count == 4'd8;
    error        = ext_on && saturated && region_count != 3'd0 ? region_error : flash_error;
  end

endmodule
