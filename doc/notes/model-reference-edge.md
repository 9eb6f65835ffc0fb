# Reference edges of 1 ps blurred the small-step response

With 1 ps reference edges the PFD and TDC thresholds fired at the time point after the crossing, which the solver placed anywhere up to about half a picosecond after the corner, and the runs with and without the phase step placed it differently. Against a 3 ps step that is noise of up to 15%, and the tt bandwidth at N = 11 read 5.62 MHz while its response rose by the fraction beta a cycle only on average.

The reference edges are now 10 fs long. The same case reads 8.18 MHz with a response that rises by 0.185, 0.141 and 0.119 of the step in its first cycles, as a proportional gain of 0.185 gives.
