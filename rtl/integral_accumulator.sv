`timescale 1ns / 1ps

module integral_accumulator #(
  parameter int         GAIN       = 9,
  parameter logic [9:0] RESET_CODE = 10'd512
) (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              load,
  input  logic [9:0]        preset_code,
  input  logic signed [8:0] error,
  output logic [15:0]       value
);

  // One flash step is Tref / 256 of phase error, and one DAC LSB is 0.25 / 1024
  // of the ring current, which moves the divided edge by gamma * Tref * 0.25 /
  // 1024 each reference cycle. With GAIN fraction LSBs (1/64 LSB) added per
  // flash step, the integral gain per cycle is rho = gamma * GAIN / 1024. The
  // target rho = 0.18^2 / 4.8 = 0.00675 at gamma = 0.8 asks for 8.6, and
  // GAIN = 9 gives rho = 0.0070 and zeta = 1.07.
  localparam logic signed [17:0] GAIN_WIDE = 18'(GAIN);
  localparam logic signed [17:0] FULL      = 18'sd65535;

  logic signed [17:0] step;
  logic signed [17:0] sum;

  assign step = 18'(error) * GAIN_WIDE;
  assign sum  = signed'({2'b00, value}) + step;

  // add and saturate
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      value <= {RESET_CODE, 6'd0};
    else if (load)
      value <= {preset_code, 6'd0};
    else if (sum < 0)
      value <= '0;
    else if (sum > FULL)
      value <= '1;
    else
      value <= sum[15:0];

endmodule
