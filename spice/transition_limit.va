`include "disciplines.vams"

// Bounds the simulator's time step without any electrical effect: to fine
// while the sensed node lies strictly between low and high, as in the
// middle of a transition, and to coarse otherwise.
module transition_limit(a);
inout a;
electrical a;

parameter real low = 0;
parameter real high = 1;
parameter real fine = 5e-12 from (0:inf);
parameter real coarse = 50e-12 from (0:inf);

analog begin
  I(a) <+ 0;
  if (V(a) > low && V(a) < high)
    $bound_step(fine);
  else
    $bound_step(coarse);
end
endmodule
