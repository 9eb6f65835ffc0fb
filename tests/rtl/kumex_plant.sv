`timescale 1ns / 1ps

// Behavioural ring, divider, TDC, bbpd and clock switch around kumex_logic.
// The ring runs at F_TOP / (1 + BAND_SLOPE * band), scaled by the DAC over a
// span of DAC_SPAN and by the drift. Each PFD pulse moves the ring's phase by
// BETA times the error, spread over the next N ring cycles.
module kumex_plant #(
  parameter real F_TOP      = 5.2,
  parameter real BAND_SLOPE = 0.075,
  parameter real DAC_SPAN   = 0.15,
  parameter real BETA       = 0.176,
  parameter int  TRIM_GOAL  = 67
) (
  output logic       ref_clock,
  output logic       fb,
  output logic       ring_clock,
  output logic       early,
  output logic       ack_pll,
  output logic       ack_ref,
  output logic [7:0] code,
  output logic [4:0] region,
  output logic       lead,
  input  logic       ext_on,
  input  logic [9:0] dac_code,
  input  logic [6:0] trim,
  input  logic [4:0] band,
  input  logic [2:0] p,
  input  logic       gate,
  input  logic       sel,
  input  logic       ref_lost
);

  real    drift = 0.0;
  bit     reference_on = 1'b1;
  int     stuck = -1;
  real    last_error = 0.0;
  real    last_ref_edge = 0.0;
  int     missing_after = -1;

  // reference
  initial begin
    ref_clock = 1'b0;
    #1;
    forever begin
      if (reference_on) begin
        ref_clock = 1'b1;
        last_ref_edge = $realtime;
      end
      #2 ref_clock = 1'b0;
      #2;
    end
  end

  // unknown controls, before the logic's reset, count as mid values
  function automatic real ring_ghz();
    real f;
    int  band_now;
    int  code_now;
    int  trim_now;
    band_now = $isunknown(band) ? 16 : int'(band);
    code_now = $isunknown(dac_code) ? 512 : int'(dac_code);
    trim_now = $isunknown(trim) ? TRIM_GOAL : int'(trim);
    f = F_TOP / (1.0 + BAND_SLOPE * band_now);
    f = f * (1.0 + DAC_SPAN * (code_now - 512.0) / 1024.0);
    f = f * (1.0 + drift) * (1.0 + 0.01 * (trim_now - TRIM_GOAL));
    return f;
  endfunction

  // ring with the proportional path
  real correction = 0.0;
  int  correction_cycles = 0;

  initial begin
    real half;
    ring_clock = 1'b0;
    forever begin
      half = 0.5 / ring_ghz();
      if (correction_cycles > 0) begin
        half = half + correction / 2.0;
        if (half < 0.02)
          half = 0.02;
      end
      #(half) ring_clock = !ring_clock;
      if (ring_clock && correction_cycles > 0)
        correction_cycles--;
    end
  end

  // divider, p taken on the rising fb edge
  int   count = 0;
  int   n_divide = 15;
  real  fb_rise = 0.0;

  initial fb = 1'b0;

  always @(posedge ring_clock) begin
    count++;
    if (fb)
      fb <= 1'b0;
    if (count >= n_divide) begin
      count = 0;
      fb <= 1'b1;
      fb_rise = $realtime;
      n_divide = $isunknown(p) ? 15 : p + 8;
    end
  end

  // tdc: the first edge starts, the second stops
  real pending_ref = -1.0;
  real pending_fb = -1.0;

  initial begin
    code   = 8'b0000_1111;
    region = '0;
    lead   = 1'b0;
  end

  task automatic measure(input real error);
    int ones;
    ones = 4 + $rtoi(error / 0.015625 + (error >= 0 ? 0.5 : -0.5));
    if (ones < 0) ones = 0;
    if (ones > 8) ones = 8;
    last_error = error;
    #0.1;
    for (int k = 0; k < 8; k++)
      code[k] = k < ones;
    for (int k = 0; k < 5; k++)
      region[k] = ext_on && (error >= 0 ? error : -error) >= 0.125 * (1 << k);
    lead = error > 0;
    if (gate) begin
      correction = -BETA * error / n_divide;
      correction_cycles = n_divide;
    end
  endtask

  always @(posedge ref_clock)
    if (pending_fb >= 0.0) begin
      measure(pending_fb - $realtime);
      pending_fb = -1.0;
    end else begin
      pending_ref = $realtime;
    end

  always @(posedge fb)
    if (pending_ref >= 0.0) begin
      measure($realtime - pending_ref);
      pending_ref = -1.0;
    end else begin
      pending_fb = $realtime;
    end

  // a measurement that never finds its second edge is dropped after a period
  always @(posedge ref_clock) begin
    if (pending_fb >= 0.0 && $realtime - pending_fb > 4.0) pending_fb = -1.0;
  end

  // bbpd, decided on the falling edge
  always @(negedge ref_clock)
    early <= stuck >= 0 ? stuck[0] : trim < TRIM_GOAL;

  initial early = 1'b0;

  // clock switch: the old enable drops after two cycles of its clock, then
  // the new one rises after two cycles of its own, and ref_lost clears the
  // reference enable at once
  initial begin
    ack_ref = 1'b0;
    ack_pll = 1'b0;
  end

  always @(posedge ref_clock or posedge ref_lost)
    if (ref_lost)
      ack_ref <= 1'b0;
    else if (!sel && !ack_pll)
      ack_ref <= 1'b1;
    else if (sel)
      ack_ref <= 1'b0;

  logic pll_request = 1'b0;

  always @(posedge fb)
    if (sel && !ack_ref)
      ack_pll <= 1'b1;
    else if (!sel)
      ack_pll <= 1'b0;

endmodule
