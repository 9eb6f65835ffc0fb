`timescale 1ns / 1ps

module band_counter (
  input  logic       fb,
  input  logic       rst_n,
  output logic [7:0] gray
);

  // Counts on the falling fb edge, because in lock the rising edges coincide
  // with the reference. The count leaves this domain in Gray code, so that a
  // sample taken during a change is either the old or the new count.
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [7:0] count;
  logic [7:0] next;

  // reset released on the second falling edge
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];
  assign next = count + 8'd1;

  always_ff @(negedge fb or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
