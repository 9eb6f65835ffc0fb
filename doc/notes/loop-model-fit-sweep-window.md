# Loop bench's coarse sweep read with the model fit's window

With the model bench's fit running beside the loop bench's first coarse sweep, the bench stopped with "band 8 at 0.002 A gives 0 clock edges from 1.53e-08 to 1.74e-08 s". The oscillator library keeps its divider and window in its own namespace, and a sweep reads them again after its runs end. The model fit had set the window to 2.4 ns while the coarse sweep's decks, written with 1.5 ns, were running, so the sweep read its points at the wrong times.

The model fit and the loop bench's first coarse sweep now run one after the other, beside the calibration, and the fit sets the library's N of 15 before it starts. No sweep of the loop bench runs beside the fit's.
