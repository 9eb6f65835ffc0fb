# Model and logic benches read elapsed time as CPU time

The model and logic benches took their CPU seconds from ngspice's "Total analysis time", which is the elapsed time of the analysis (design review M7). On a loaded machine it swells with the load. The benches now take every CPU figure from the runner's account of each run's process tree, `spice::spent` over the group's folders, which counts failed runs and the rungs of a retry as well.

Both readings of one run of `KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner tt_0p70v_25c` on a machine shared with other runs, the bench before the change, in CPU seconds:

| Group | analysis time, as printed | runner's account |
|---|---|---|
| fit | 74.6 | 74.7 |
| phase response, 24 runs | 168.6 | 164.3 |
| cold start | 112.1 | 107.9 |
| relock, 3 runs | 512.4 | 494.7 |
| reference loss in the band search, 2 runs | 92.3 | 91.4 |
| jitter estimate, as this process and its children | 228.5 | 211.7 |

The jitter estimate's figure came from the CPU time of the bench's own process and its children, so it also held the Tcl of the bench and the Python budget, and it would have held any run of another group that ended meanwhile once the groups go side by side.
