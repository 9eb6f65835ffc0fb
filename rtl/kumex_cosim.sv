`timescale 1ns / 1ps

module kumex_cosim (
  input  logic [9:0]  inputs_high,
  input  logic [31:0] inputs_low,
  output logic [9:0]  outputs_3,
  output logic [31:0] outputs_2,
  output logic [25:0] outputs_1,
  output logic [31:0] outputs_0
);

  // The ports of kumex_logic are packed into vectors, because vlnggen reorders
  // the ports of a Verilator model. Both d_cosim shims pass at most 32 bits a
  // port, and the Verilator one only a port numbered from bit 0. d_cosim lists
  // each port most significant bit first, in the order declared here.
  kumex_logic core (
    .ref_clock   (inputs_low[0]),
    .fb          (inputs_low[1]),
    .ring_clock  (inputs_low[2]),
    .rst_n       (inputs_low[3]),
    .early       (inputs_low[4]),
    .ack_pll     (inputs_low[5]),
    .ack_ref     (inputs_low[6]),
    .reg_we      (inputs_low[7]),
    .code        (inputs_low[15:8]),
    .region      (inputs_low[20:16]),
    .lead        (inputs_low[21]),
    .reg_addr    (inputs_low[25:22]),
    .reg_wdata   ({inputs_high, inputs_low[31:26]}),
    .dac_code    (outputs_3),
    .accumulator (outputs_2[31:16]),
    .reg_rdata   (outputs_2[15:0]),
    .binary_n    (outputs_1[4:0]),
    .trim        (outputs_1[11:5]),
    .band        (outputs_1[16:12]),
    .p           (outputs_1[19:17]),
    .gate        (outputs_1[20]),
    .fast        (outputs_1[21]),
    .sel         (outputs_1[22]),
    .lock        (outputs_1[23]),
    .ref_lost    (outputs_1[24]),
    .cal_fail    (outputs_1[25]),
    .ext_on      (outputs_0[0]),
    .unary_n     (outputs_0[31:1])
  );

endmodule
