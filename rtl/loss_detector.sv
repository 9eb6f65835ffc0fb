`timescale 1ns / 1ps

module loss_detector (
  input  logic       ref_clock,
  input  logic       reset_n,
  input  logic       ring_clock,
  input  logic       rst_n,
  input  logic       armed,
  input  logic [5:0] limit,
  output logic       ref_lost
);

  // The flag is set in the ring domain, so it needs no reference edge. It
  // stays set until reset.

  // reference domain: an edge marker and the limit with its own marker
  logic       ref_toggle;
  logic [5:0] limit_held;
  logic       limit_toggle;

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      ref_toggle   <= 1'b0;
      limit_held   <= '1;
      limit_toggle <= 1'b0;
    end else begin
      ref_toggle <= !ref_toggle;
      if (limit != limit_held) begin
        limit_held   <= limit;
        limit_toggle <= !limit_toggle;
      end
    end

  // ring domain reset, released on the second ring edge
  logic [1:0] reset_sync;
  logic       ring_reset_n;

  always_ff @(posedge ring_clock or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign ring_reset_n = reset_sync[1];

  logic [2:0] ref_seen;
  logic [2:0] limit_seen;
  logic [1:0] armed_seen;
  logic [5:0] ring_limit;
  logic [5:0] count;

  // synchronisers, with one more stage to find the change
  always_ff @(posedge ring_clock or negedge ring_reset_n)
    if (!ring_reset_n) begin
      ref_seen   <= '0;
      limit_seen <= '0;
      armed_seen <= '0;
    end else begin
      ref_seen   <= {ref_seen[1:0], ref_toggle};
      limit_seen <= {limit_seen[1:0], limit_toggle};
      armed_seen <= {armed_seen[0], armed};
    end

  // The limit is taken two ring edges after its marker changed, by which
  // time the held value has been stable for as long.
  always_ff @(posedge ring_clock or negedge ring_reset_n)
    if (!ring_reset_n)
      ring_limit <= '1;
    else if (limit_seen[2] != limit_seen[1])
      ring_limit <= limit_held;

  // ring cycles since the last reference edge
  always_ff @(posedge ring_clock or negedge ring_reset_n)
    if (!ring_reset_n) begin
      count    <= '0;
      ref_lost <= 1'b0;
    end else begin
      if (ref_seen[2] != ref_seen[1])
        count <= '0;
      else if (count != '1)
        count <= count + 1'b1;
      if (armed_seen[1] && count >= ring_limit)
        ref_lost <= 1'b1;
    end

endmodule
