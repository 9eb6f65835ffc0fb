`include "disciplines.vams"

// Bounds the simulator's time step without any electrical effect: to fine
// from before ahead of each reference edge, rising or falling, to after
// past it, and to coarse in between, landing on the start of each window.
// Before the first window the bound is fine throughout.
module step_limit(a);
inout a;
electrical a;

parameter real start = 1e-9 from [0:inf);
parameter real period = 4e-9 from (0:inf);
parameter real before = 150e-12 from [0:inf);
parameter real after = 400e-12 from [0:inf);
parameter real fine = 3e-12 from (0:inf);
parameter real coarse = 25e-12 from (0:inf);

real half, since, within, remaining, bound;

analog begin
  I(a) <+ 1e-12 * V(a);

  half = period / 2;
  since = $abstime - start + before;
  if (since < 0)
    bound = fine;
  else begin
    within = since - half * floor(since / half);
    remaining = half - within;
    if (within < before + after)
      bound = fine;
    else
      bound = max(min(coarse, remaining), fine);
  end
  $bound_step(bound);
end
endmodule
