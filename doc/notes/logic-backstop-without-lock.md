# Backstop that waited for lock

The first backstop fired only in lock. In `kumex_logic_tb` a drift of the ring of 1.5% a microsecond took the code from mid code to the bottom of the DAC, where the loop lost lock before the code passed 64. The backstop never fired and the tile stayed on an unlocked PLL with the code at 0 for the rest of the run.

The backstop now fires in operation on the PLL when the code is below 64 or above 959, locked or not. It is re-armed only in lock with the code back inside 128 to 895. The bench drives a drift of 0.5% a microsecond, which the loop tracks in lock, and the logic bench a drift of the model's ring current.
