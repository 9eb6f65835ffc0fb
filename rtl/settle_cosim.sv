`timescale 1ns / 1ps

module settle_cosim (
  input  logic [15:0] inputs_high,
  input  logic [28:0] inputs_low,
  output logic [5:0]  outputs_high,
  output logic [30:0] outputs_mid,
  output logic [31:0] outputs_low,
  output logic        lock
);

  // The loop bench's settling runs end when the logic would declare lock, so
  // the lock detector runs beside the integral datapath on the same clock and
  // flash code, cleared while the state loads.
  loop_cosim datapath (
    .inputs_high  (inputs_high),
    .inputs_low   (inputs_low),
    .outputs_high (outputs_high),
    .outputs_mid  (outputs_mid),
    .outputs_low  (outputs_low)
  );

  lock_detector detector (
    .clock   (inputs_low[0]),
    .reset_n (inputs_low[1]),
    .clear   (inputs_low[16]),
    .code    (inputs_low[9:2]),
    .lock    (lock)
  );

endmodule
