# Switch bench: a deck with .meas ran its transient twice

The switch bench's decks carry their own `.meas` lines and run the transient from their `.control` section, where `wrdata` writes the table after `run`. In batch mode (`ngspice -b`) a deck with `.meas` lines runs its analysis once more after the `.control` section ends, so every run cost twice its CPU. The first run of the sequence at tt_0p70v_25c took 248 s of analysis and then started again from zero. The spine bench's decks have no `.meas` and ran once.

## Fix

Each deck of the switch bench ends its `.control` section with `quit`, after `wrdata` and `rusage`. The measures of the first run are printed as before, and the run ends with status 0. A test of the bench checks that both decks quit.
