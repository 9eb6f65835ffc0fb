# Model bench cost at tt

The model bench took about 4300 CPU seconds at tt before its jitter estimate, which then failed. The six reference-loss runs cost 2744 s, because each repeated the whole cold start with the ring clock drawn by the oscillator module from time zero, and the two relock runs cost 1110 s at a slot of 2.4 us for each of 57 requests.

The ring clock was the larger waste. The module bounded its time step on every ring edge, and a 3 us run of the nominal set from reset took 374,000 time points and 61 s with the ring clock against 92,500 points without it. The ring clock is now an XSPICE `d_osc` driven by the ring frequency that the module gives, and feeds the logic's input directly in the event domain. The same 3 us run takes 92,500 points with it, so every run of the whole logic now keeps the ring clock on from reset.

The second waste was the restart of the time step after each edge. ngspice restarts from a tenth of the gap between an edge's two corners, so a 10 fs reference edge costs about twenty steps to grow back to 1 ns. With 10 ps reference edges the same 3 us run took 76,400 points. The runs of the whole logic read edges to 5 ps, so they now use 10 ps reference edges, and 200 ps edges on the TDC's outputs and the logic's codes, which are read a reference edge later. The phase response keeps its 10 fs edges.

A loss flag holds until reset, so each loss case after lock needs its own cold start. The relock runs now carry those cases at their ends, the cold start run stops the reference in lock at 24 us, and only the two search cases run alone. Relock takes about 0.3 us, so the slot is 1 us, and a request without lock within it stops the bench. The runs go side by side up to `KUMEX_JOBS`, and the jitter estimate takes the model's trim, band and lock code instead of its own calibration and band search.

| CPU seconds at tt_0p70v_25c | before | after |
|---|---|---|
| fit | 101 | 78 |
| phase response, 24 runs | 160 | 145 |
| cold start with the loss in lock at N = 15 | 161 | 85 |
| relock, 2 runs of 57 requests before, 3 runs of 58 with three losses after | 1110 | 410 |
| reference loss, 6 runs before, 2 search runs after | 2744 | 88 |
| jitter estimate | failed | 180 |
| whole bench | about 4300 and the estimate | 986 |

Both columns are `signoff sim signoff/kumex.toml model --corner tt_0p70v_25c` on a machine shared with other runs, the after column with `KUMEX_JOBS=3` on the steering of 35, 13 and 15 units. The same bench before the edge changes and the shorter slot, on a more loaded machine, took 155 s for the fit and 388 s for the phase response, so the CPU seconds of one group move by up to a factor of two with the load.

The CPU seconds in this note are ngspice's analysis time, which is elapsed time and grows with the machine's load (the note Model and logic benches read elapsed time as CPU time). The bench now reads the runner's account of each run.
