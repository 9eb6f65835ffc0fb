`timescale 1ns / 1ps

module loop_cosim (
  input  logic [15:0] inputs_high,
  input  logic [28:0] inputs_low,
  output logic [5:0]  outputs_high,
  output logic [30:0] outputs_mid,
  output logic [31:0] outputs_low
);

  // The ports of loop_logic are packed into vectors, because vlnggen reorders
  // the ports of a Verilator model. Both d_cosim shims pass at most 32 bits a
  // port, and the Verilator one only a port numbered from bit 0. d_cosim lists
  // each port most significant bit first, in the order declared here.
  loop_logic core (
    .clock          (inputs_low[0]),
    .rst_n          (inputs_low[1]),
    .code           (inputs_low[9:2]),
    .region         (inputs_low[14:10]),
    .lead           (inputs_low[15]),
    .load           (inputs_low[16]),
    .gain           (inputs_low[22:17]),
    .preset_residue (inputs_low[28:23]),
    .preset         (inputs_high),
    .ext_on         (outputs_low[0]),
    .unary_n        (outputs_low[31:1]),
    .binary_n       (outputs_mid[4:0]),
    .accumulator    (outputs_mid[20:5]),
    .dac_code       (outputs_mid[30:21]),
    .residue        (outputs_high)
  );

endmodule
