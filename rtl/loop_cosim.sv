`timescale 1ns / 1ps

module loop_cosim (
  input  logic [26:0] inputs,
  output logic [14:0] outputs_high,
  output logic [31:0] outputs_low
);

  // The ports of loop_logic are packed into one input vector and one output
  // vector, because vlnggen reorders the ports of a Verilator model. Both d_cosim
  // shims pass at most 32 bits a port, and the Verilator one only a port numbered
  // from bit 0, so the output vector is split into outputs_high for bits 46:32
  // and outputs_low for bits 31:0. d_cosim lists each port most significant bit
  // first, and both simulators keep this order of the two ports, so the node
  // list of the instance runs from outputs[46] down to outputs[0].
  //
  // | inputs | bits  |
  // |--------|-------|
  // | clock  | 0     |
  // | rst_n  | 1     |
  // | code   | 9:2   |
  // | region | 14:10 |
  // | lead   | 15    |
  // | load   | 16    |
  // | preset | 26:17 |
  //
  // | outputs       | bits  |
  // |---------------|-------|
  // | ext_on        | 0     |
  // | unary_n       | 31:1  |
  // | binary_n      | 36:32 |
  // | integral_code | 46:37 |
  loop_logic core (
    .clock         (inputs[0]),
    .rst_n         (inputs[1]),
    .code          (inputs[9:2]),
    .region        (inputs[14:10]),
    .lead          (inputs[15]),
    .load          (inputs[16]),
    .preset_code   (inputs[26:17]),
    .ext_on        (outputs_low[0]),
    .unary_n       (outputs_low[31:1]),
    .binary_n      (outputs_high[4:0]),
    .integral_code (outputs_high[14:5])
  );

endmodule
