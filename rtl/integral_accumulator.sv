`timescale 1ns / 1ps

module integral_accumulator #(
  parameter logic [9:0] RESET_CODE = 10'd512
) (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              load,
  input  logic [15:0]       preset,
  input  logic [5:0]        gain,
  input  logic signed [8:0] error,
  output logic [15:0]       value
);

  // One flash step is Tref / 256 of phase error, and one DAC LSB is 0.25 / 1024
  // of the ring current, which moves the divided edge by gamma * Tref * 0.25 /
  // 1024 each reference cycle. With gain fraction LSBs (1/64 LSB) added per
  // flash step, the integral gain per cycle is rho = gamma * gain / 1024.
  localparam logic signed [17:0] FULL = 18'sd65535;

  logic signed [17:0] step;
  logic signed [17:0] sum;

  assign step = 18'(error) * signed'({12'd0, gain});
  assign sum  = signed'({2'b00, value}) + step;

  // add and saturate
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      value <= {RESET_CODE, 6'd0};
    else if (load)
      value <= preset;
    else if (sum < 0)
      value <= '0;
    else if (sum > FULL)
      value <= '1;
    else
      value <= sum[15:0];

endmodule
