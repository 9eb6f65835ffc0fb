`timescale 1ns / 1ps

module synchroniser #(
  parameter int         WIDTH  = 1,
  parameter int         STAGES = 2,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] stage [STAGES];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int k = 0; k < STAGES; k++)
        stage[k] <= RESET_VALUE;
    end else begin
      stage[0] <= in;
      for (int k = 1; k < STAGES; k++)
        stage[k] <= stage[k-1];
    end

  assign out = stage[STAGES-1];

endmodule
