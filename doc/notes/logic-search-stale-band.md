# Reference-loss flag during the backstop's first search

In `kumex_logic_tb` the backstop at N = 12, band 10, set `ref_lost` as soon as the search of N = 8 began. The sequencer set N to 8 while the band output still showed the search's last result from the previous cold start, band 6, which the search module held while idle. The ring ran at about 3.6 GHz, 14 cycles a reference period, against the limit of 12 at N = 8, so the detector flagged a reference that was running.

The search now shows band 16 whenever it is idle, except on the one edge that reports its result, so a new search starts from band 16 on the same edge as its N. During a search the loss limit is that of N = 12 at most, because every search starts near 2 GHz whatever its N. The closed-loop bench runs the backstop and its searches with the detector armed.
