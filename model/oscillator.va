`include "disciplines.vams"
`include "constants.vams"

// The ring is not simulated cycle by cycle. The module presents the ring's
// fitted current at its rail, integrates the divided phase from the fitted
// frequency of that current, and draws the divided edge from the phase that
// it reads at fb_phase. The module gives its own excess phase at
// ring_phase. With phase_input 0 the edge is drawn from that phase at the
// ring edge, and the deck adds the divider's delay in the event domain.
// With phase_input 1 the deck returns the excess phase through a delay line
// of the divider's delay, and the edge is centred on the delayed phase.
// Phase is an excess over a nominal divided frequency, so the state node
// stays small over a long run.
//
//   ln(I / i_rail) = i_band x + i_band2 x^2 + r_voltage w + r_voltage2 w^2
//   ln(f / f_center) = f_band x + f_band2 x^2 + f_band3 x^3
//                      + (gamma + gamma_band x + gamma_band2 x^2) u + gamma_current u^2
//
// with x = band - band_center, w = V(rail) - v_center and u = ln(I / i_center).
// Outside the fitted ranges of w and u each logarithm goes on along its
// tangent, so the rail current stays monotonic and positive at any voltage.
module oscillator(rail, band, divide, fb, ring_clock, ring_phase, fb_phase, vss);
inout rail, vss;
input band, divide, fb_phase;
output fb, ring_clock, ring_phase;
electrical rail, band, divide, fb, ring_clock, ring_phase, fb_phase, vss;
electrical excess;

parameter real vdd = 0.7 from (0:inf);
parameter real fdivided = 250e6 from (0:inf);

parameter real i_rail = 2.5e-3 from (0:inf);
parameter real v_center = 0.35;
parameter real i_band = 0;
parameter real i_band2 = 0;
parameter real r_voltage = 15 from (0:inf);
parameter real r_voltage2 = 0;
parameter real w_low = -0.1;
parameter real w_high = 0.1;

parameter real f_center = 3.75e9 from (0:inf);
parameter real i_center = 2.5e-3 from (0:inf);
parameter real band_center = 5;
parameter real f_band = 0;
parameter real f_band2 = 0;
parameter real f_band3 = 0;
parameter real gamma = 0.8;
parameter real gamma_band = 0;
parameter real gamma_band2 = 0;
parameter real gamma_current = 0;
parameter real u_low = -1;
parameter real u_high = 1;

parameter real first_edge = 1e-9;
parameter real start = 0 from [0:inf);
parameter real edge_time = 20e-12 from (0:inf);
parameter real edge_steps = 4 from [1:inf);
parameter integer ring_clock_on = 0 from [0:1];
parameter integer phase_input = 0 from [0:1];
parameter real delay = 0 from [0:inf);

real x, w, w_clamped, log_current, current, u, u_clamped, gain, log_frequency;
real frequency, divide_by, fdiv, phase, position, width, remaining, shape;
real ring, half, ahead, rate;

analog begin
  // rail current
  x = V(band, vss) - band_center;
  w = V(rail, vss) - v_center;
  w_clamped = min(max(w, w_low), w_high);
  log_current = i_band * x + i_band2 * x * x + r_voltage * w_clamped + r_voltage2 * w_clamped * w_clamped
    + (r_voltage + 2 * r_voltage2 * w_clamped) * (w - w_clamped);
  current = i_rail * exp(log_current);
  I(rail, vss) <+ current;

  // frequency of that current
  u = ln(current / i_center);
  u_clamped = min(max(u, u_low), u_high);
  gain = gamma + gamma_band * x + gamma_band2 * x * x;
  log_frequency = f_band * x + f_band2 * x * x + f_band3 * x * x * x
    + gain * u_clamped + gamma_current * u_clamped * u_clamped
    + (gain + 2 * gamma_current * u_clamped) * (u - u_clamped);
  frequency = f_center * exp(log_frequency);
  divide_by = max(V(divide, vss), 1.0);
  fdiv = frequency / divide_by;

  // excess phase in divided cycles, scaled to keep charges well above chgtol
  // and held at zero until start, so the operating point leaves it at zero
  if ($abstime > start)
    I(excess) <+ 1e-9 * ddt(V(excess)) - 1e-9 * (fdiv - fdivided);
  else
    I(excess) <+ 1e-9 * ddt(V(excess));
  I(excess) <+ 1e-15 * V(excess);

  V(ring_phase, vss) <+ V(excess);

  if (phase_input == 0) begin
    phase = fdivided * ($abstime - first_edge) + V(excess);
    position = phase - floor(phase);
    width = edge_time * fdiv;

    // high for the first half of each divided cycle
    if (position < width)
      shape = position / width;
    else if (position < 0.5)
      shape = 1;
    else if (position < 0.5 + width)
      shape = 1 - (position - 0.5) / width;
    else
      shape = 0;

    // step bound only near the next divided edge
    if (position < width || (position >= 0.5 && position < 0.5 + width))
      remaining = edge_time / edge_steps;
    else if (position < 0.5)
      remaining = max((0.5 - position) / fdiv, edge_time / edge_steps);
    else
      remaining = max((1 - position) / fdiv, edge_time / edge_steps);
  end else begin
    // The edge crosses mid supply where the delayed phase crosses a whole or
    // half cycle, so its time does not depend on the rate over the edge.
    // The phase is offset by half an edge at the nominal rate, so that the
    // first edge still crosses half its edge time after first_edge.
    half = 0.5 * edge_time * fdivided;
    phase = fdivided * ($abstime - first_edge) - half + V(fb_phase);
    ring = fdivided * ($abstime - first_edge + delay) - half + V(excess);
    position = phase - floor(phase);
    if (position < half)
      shape = 0.5 + 0.5 * position / half;
    else if (position < 0.5 - half)
      shape = 1;
    else if (position < 0.5 + half)
      shape = 1 - 0.5 * (position - 0.5 + half) / half;
    else if (position < 1 - half)
      shape = 0;
    else
      shape = 0.5 * (position - 1 + half) / half;

    // Near an edge of fb the step is bounded to a share of the edge. Before
    // the ring reaches the phase at which the next edge begins, the time to
    // that edge is the ring's time to it plus the delay. After it the
    // delayed phase moves at the ring's rate of up to a delay before, which
    // steering may have raised by a quarter.
    if (position < half || position >= 1 - half || (position >= 0.5 - half && position < 0.5 + half))
      remaining = edge_time / edge_steps;
    else begin
      if (position < 0.5)
        ahead = floor(phase) + 0.5 - half;
      else
        ahead = floor(phase) + 1 - half;
      rate = fdiv;
      if (delay > 0)
        rate = max(rate, (ring - phase) / delay);
      if (ring < ahead)
        remaining = (ahead - ring) / fdiv + delay;
      else
        remaining = (ahead - phase) / (1.3 * rate);
      remaining = max(remaining, edge_time / edge_steps);
    end
  end
  V(fb, vss) <+ vdd * shape;

  // The ring clock for the reference-loss detector is made in the event
  // domain by the deck from the ring frequency given here in GHz, zero while
  // it is off. Drawn here, its edges made a run five times as long.
  if (ring_clock_on)
    V(ring_clock, vss) <+ 1e-9 * frequency;
  else
    V(ring_clock, vss) <+ 0;

  $bound_step(remaining);
end
endmodule
