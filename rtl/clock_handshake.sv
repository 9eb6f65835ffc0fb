`timescale 1ns / 1ps

module clock_handshake (
  input  logic clock,
  input  logic reset_n,
  input  logic request_pll,
  input  logic ack_pll,
  input  logic ack_ref,
  output logic sel,
  output logic on_pll,
  output logic on_ref
);

  // A move is complete when both enables of the switch are seen in the
  // requested state, so a pending switch is never taken for a finished one.
  logic [1:0] ack;

  synchroniser #(.WIDTH(2)) ack_sync (
    .clock   (clock),
    .reset_n (reset_n),
    .in      ({ack_pll, ack_ref}),
    .out     (ack)
  );

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      sel <= 1'b0;
    else
      sel <= request_pll;

  assign on_pll = sel && ack == 2'b10;
  assign on_ref = !sel && ack == 2'b01;

endmodule
