# The noise run's samples need breakpoints of their own

An XSPICE `filesource` interpolates its file at whatever time points the solver takes and sets no breakpoint. In a test deck with a largest step of 0.7 ns, the solver took its points at 1.31, 2.01 and 2.71 ns and stepped past the file's corners at 1, 2 and 3 ns. In the model's datapath deck the oscillator lets the step grow to the next fb edge, up to 1 ns, so the rail noise would have been read at the step times and not as written.

A PWL source lands on its corners, but ngspice searches its list from the first point at every step. With 30000 points a step cost about 85 us, which over the noise run's 22 us would have added minutes of CPU.

The noise run reads its noise through a `filesource` and adds a pulse source whose corners fall on every sample of the file, every 0.5 ns. The solver then lands on each sample, the oscillator integrates the rail current between samples exactly, and the source costs nothing per step.
