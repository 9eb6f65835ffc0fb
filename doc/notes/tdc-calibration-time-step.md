# Calibration deck stops with a time step too small above 5 ps

A largest time step of 10, 20 or 50 ps stopped the calibration deck within the first reference edges with "Timestep too small" at the node `ref`, with trap or gear, with itl4 raised to 100 and with tighter abstol. With reltol 1e-3, a 5 ps limit ran the fixed-code deck over 40 ns in 10 s against 30 s at 2 ps, but the co-simulated deck stopped at 52 ns even at 5 ps. With reltol 1e-4 and chgtol 1e-17, as the loop bench found for its decks, a 50 ps limit ran both: the fixed-code deck at code 67 gave a decision time of 6.12667 ns against 6.12657 ns at a 5 ps limit, in 8.7 s, and the co-simulated deck ran 434 ns in 172 s with 56,023 time points, most of them at the edges.

The calibration and the TDC decks now run at a 50 ps limit with reltol 1e-4 and chgtol 1e-17, and a run that still stops is repeated at 5 ps and then at 2 ps.
