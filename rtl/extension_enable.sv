`timescale 1ns / 1ps

module extension_enable #(
  parameter int CYCLES = 4
) (
  input  logic clock,
  input  logic reset_n,
  input  logic load,
  input  logic saturated,
  output logic ext_on
);

  localparam int WIDTH = CYCLES > 2 ? $clog2(CYCLES) : 1;

  logic [WIDTH-1:0] count;

  // count cycles that disagree with the present state
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      ext_on <= 1'b1;
      count  <= '0;
    end else if (load) begin
      ext_on <= 1'b1;
      count  <= '0;
    end else if (saturated == ext_on) begin
      count <= '0;
    end else if (count == WIDTH'(CYCLES - 1)) begin
      ext_on <= !ext_on;
      count  <= '0;
    end else begin
      count <= count + 1'b1;
    end

endmodule
