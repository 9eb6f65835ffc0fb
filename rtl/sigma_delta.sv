`timescale 1ns / 1ps

module sigma_delta (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        load,
  input  logic [5:0]  preset_residue,
  input  logic [15:0] value,
  output logic [9:0]  code,
  output logic [5:0]  residue
);

  logic [6:0] total;

  assign total = {1'b0, residue} + {1'b0, value[5:0]};

  // the carry is dropped at full scale
  assign code = total[6] && value[15:6] != 10'h3ff ? value[15:6] + 10'd1 : value[15:6];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      residue <= '0;
    else if (load)
      residue <= preset_residue;
    else
      residue <= total[5:0];

endmodule
