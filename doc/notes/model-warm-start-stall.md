# The model stalled in lock after a warm start at N = 13

The logic bench's `neighbour_high` run, started from a warm start at N = 13 with the nominal table, stopped advancing at 3.332 us. The warm start had locked at 2.49 us at band 8, the tile was on the PLL from 2.51 us, and the DAC code dithered between 351 and 352 as in any lock. At 3.332 us, a falling reference edge 0.67 us before the drift was to start, ngspice kept printing the same time point. The run had spent 346 CPU seconds when it was stopped. Its deck alone reached 3.33 us in about 45 s of wall time, and run to 3.3325 us it stalled at the same time point, so the stall belongs to the deck and not to the load of the machine.

The warm starts of the same bench at N = 8 (`backstop`) and N = 11 (`restore_warm`) ran through, as did the model bench's relock runs, which warm start at N = 15. The cause is not traced. The run shows no unknown logic output and no change of state before the stall, and the step in which it stalls holds no register write and no event of the scenario.

`neighbour_high` keeps its cold start at 13, which reaches the same lock at 13 through calibration and band search and has always run through. The runner's time-out of 1800 s would have ended the stalled run and failed the bench.
