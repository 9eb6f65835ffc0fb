`timescale 1ns / 1ps

module dac_hold (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        ref_lost,
  input  logic        keep_loaded,
  input  logic [9:0]  loaded_code,
  input  logic [9:0]  next_code,
  input  logic [30:0] unary_n_live,
  input  logic [4:0]  binary_n_live,
  output logic [30:0] unary_n,
  output logic [4:0]  binary_n,
  output logic [9:0]  code,
  output logic        frozen
);

  // On reference loss the DAC is switched, without a clock edge, from the live
  // encoder to registers that hold the code of four cycles earlier, or the
  // loaded code during an N change. Each DAC control is a two-input multiplexer
  // of registered bits whose select changes once, so the switch cannot glitch.
  logic [9:0]  live;
  logic [9:0]  history [3];
  logic [9:0]  held;
  logic [9:0]  held_next;
  logic [30:0] held_unary_n;
  logic [4:0]  held_binary_n;

  // Set at once by the flag, so that the history cannot move on the first
  // edges of a returning reference. The flag is cleared only by reset, and
  // this follows it on the next edge.
  always_ff @(posedge clock or posedge ref_lost)
    if (ref_lost)
      frozen <= 1'b1;
    else
      frozen <= 1'b0;

  assign held_next = keep_loaded ? loaded_code : history[2];

  // codes shown by the DAC, newest first
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      live          <= 10'd512;
      history[0]    <= 10'd512;
      history[1]    <= 10'd512;
      history[2]    <= 10'd512;
      held          <= 10'd512;
      held_unary_n  <= 31'h7fff_0000;
      held_binary_n <= '1;
    end else if (!frozen) begin
      live          <= next_code;
      history[0]    <= live;
      history[1]    <= history[0];
      history[2]    <= history[1];
      held          <= held_next;
      for (int k = 0; k < 31; k++)
        held_unary_n[k] <= !(5'(k) < held_next[9:5]);
      held_binary_n <= ~held_next[4:0];
    end

  assign unary_n  = ref_lost ? held_unary_n : unary_n_live;
  assign binary_n = ref_lost ? held_binary_n : binary_n_live;
  assign code     = ref_lost ? held : live;

endmodule
