`timescale 1ns / 1ps

module loop_logic #(
  parameter logic [9:0] RESET_CODE = 10'd512
) (
  input  logic        clock,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic [4:0]  region,
  input  logic        lead,
  input  logic        load,
  input  logic [15:0] preset,
  input  logic [5:0]  preset_residue,
  input  logic [5:0]  gain,
  output logic        ext_on,
  output logic [30:0] unary_n,
  output logic [4:0]  binary_n,
  output logic [15:0] accumulator,
  output logic [9:0]  dac_code,
  output logic [5:0]  residue
);

  logic [1:0]        reset_sync;
  logic              reset_n;
  logic signed [8:0] error;
  logic              saturated;

  // reset asserts at once and releases on the second clock edge
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  tdc_decoder decoder (
    .clock     (clock),
    .reset_n   (reset_n),
    .code      (code),
    .region    (region),
    .lead      (lead),
    .ext_on    (ext_on),
    .error     (error),
    .saturated (saturated)
  );

  extension_enable extension (
    .clock     (clock),
    .reset_n   (reset_n),
    .load      (load),
    .saturated (saturated),
    .ext_on    (ext_on)
  );

  integral_accumulator #(
    .RESET_CODE (RESET_CODE)
  ) integrator (
    .clock   (clock),
    .reset_n (reset_n),
    .load    (load),
    .preset  (preset),
    .gain    (gain),
    .error   (error),
    .value   (accumulator)
  );

  sigma_delta modulator (
    .clock          (clock),
    .reset_n        (reset_n),
    .load           (load),
    .preset_residue (preset_residue),
    .value          (accumulator),
    .code           (dac_code),
    .residue        (residue)
  );

  dac_encoder encoder (
    .clock    (clock),
    .reset_n  (reset_n),
    .code     (dac_code),
    .unary_n  (unary_n),
    .binary_n (binary_n)
  );

endmodule
