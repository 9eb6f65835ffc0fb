# Reference edges of 1 ps blurred the small-step response

With 1 ps reference edges the PFD and TDC thresholds fired at the time point after the crossing, which the solver placed anywhere up to about half a picosecond after the corner, and the runs with and without the phase step placed it differently. Against a 3 ps step that is noise of up to 15%, and the tt bandwidth at N = 11 read 5.62 MHz while its response rose by the fraction beta a cycle only on average.

The reference edges are now 10 fs long. The same case reads 8.18 MHz with a response that rises by 0.185, 0.141 and 0.119 of the step in its first cycles, as a proportional gain of 0.185 gives.

The 10 fs edges then failed in another way. ngspice merges breakpoints that lie closer than about 5e-5 of the largest time step, 50 fs at the model's 1 ns, so a 10 fs edge lost its corners, and in one run the solver stepped over six reference edges and the PFD read them 33 ps late (design review M1). The edges are now at least 1 ps, and `model::reference` refuses a shorter one. Every run writes the schedule of its reference edges beside its deck and fails when its record shows an edge off that schedule. The small-step response is gone, because the phase modulation that replaced it holds the TDC's error at about two flash steps, where a reading error of half a picosecond is about 2% of a single edge and averages out over the lock-in window.

The check then failed the cold start at tt, whose reference was a pulse source with 10 ps edges. At 86 ns the solver stepped from the start of an edge at 86.000 ns to 86.032 ns, past the edge's end at 86.010 ns, and the logic read the edge 28 ps late; 670 rising edges of that run lay off their schedule. A piecewise linear source with both corners of every edge written out was landed on every corner in the same deck, so every run of the model now takes its reference from that source.
