# The integral DAC's carry step is the largest line of the jitter estimate

With the vtail filter of 90 kOhm, the largest line of the jitter estimate at tt, N = 15, is the integral DAC's carry: 2.5 ps rms of 3.1 ps. The worst step at a unary carry over the eight fixed mismatch seeds is 10.5 LSB at tt, where one LSB is meant. When the lock code sits at that carry, the sigma-delta dithers across it every cycle, and each dither moves the ring by the whole step.

A carry sets one unary unit against the binary part and its mirror, whose mismatches add. Feeding the binary part from the unary unit that turns on next removes both terms (design review, L7). Until that is built, the estimate assumes the worst carry at the lock code, and the line falls to about 0.25 ps for a lock code away from a carry.
