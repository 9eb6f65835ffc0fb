`include "disciplines.vams"
`include "constants.vams"

// The ring is not simulated cycle by cycle. Phase is integrated in divided
// cycles as an excess over the nominal phase, so the state node stays small
// over a long run, and only the divided edge is drawn.
module oscillator_model(code, up, dn, fb, vss);
input code, up, dn;
output fb;
inout vss;
electrical code, up, dn, fb, vss;
electrical excess;

parameter real vdd = 0.7 from (0:inf);
parameter integer divide = 15 from [1:inf);
parameter real fnominal = 3.75e9 from (0:inf);
parameter real fcenter = 3.75e9 from (0:inf);
parameter real code_center = 512;
parameter real slope = 0;
parameter real curvature = 0;
parameter real steer_up = 0.18 from [0:1);
parameter real steer_dn = 0.18 from [0:1);
parameter real first_edge = 1e-9;
parameter real start = 0 from [0:inf);
parameter real edge_time = 20e-12 from (0:inf);
parameter real edge_steps = 4 from [1:inf);

real x, f, fdiv, phase, position, width, remaining, up_level, dn_level, shape;

analog begin
  x = V(code, vss) - code_center;
  up_level = min(max(V(up, vss) / vdd, 0.0), 1.0);
  dn_level = min(max(V(dn, vss) / vdd, 0.0), 1.0);
  f = (fcenter + slope * x + curvature * x * x) * (1 + steer_up * up_level - steer_dn * dn_level);
  fdiv = f / divide;

  // excess phase in divided cycles, scaled to keep charges well above chgtol
  // and held at zero until start, so the operating point leaves it at zero
  if ($abstime > start)
    I(excess) <+ 1e-9 * ddt(V(excess)) - 1e-9 * (fdiv - fnominal / divide);
  else
    I(excess) <+ 1e-9 * ddt(V(excess));
  I(excess) <+ 1e-15 * V(excess);

  phase = fnominal / divide * ($abstime - first_edge) + V(excess);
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
  V(fb, vss) <+ vdd * shape;

  // step bound only near the next edge
  if (position < width || (position >= 0.5 && position < 0.5 + width))
    $bound_step(edge_time / edge_steps);
  else begin
    if (position < 0.5)
      remaining = (0.5 - position) / fdiv;
    else
      remaining = (1 - position) / fdiv;
    $bound_step(max(remaining, edge_time / edge_steps));
  end
end
endmodule
