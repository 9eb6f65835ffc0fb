# The lock code search at ss ended after two steps beyond its bound

In the whole run of `.ci/run` on commit 4ee366f, the loop bench at ss searched the transistor ring's lock code with the PFD working at zero error. The zero-error run at code 344 drifted +5.19 ps a cycle, the ten-cycle runs at code 356.784 drifted +2.81 ps, and at 371.927 they drifted -3.68 ps, beyond the bound of 1.5 ps. The search was limited to two steps of ten-cycle runs, so the bench failed although the last two codes bracketed the lock code. The first step came from the fitted DAC gain, and the secant through the zero-error run and the first ten-cycle runs overshot, because the drift per code between the two steps differed by a factor of about two (-0.19 and -0.43 ps a cycle per code).

The search now takes up to four steps, each from the secant of the last two codes, which after a change of sign lies between them.

`KUMEX_JOBS=5 signoff sim signoff/kumex.toml loop --corner ss_0p665v_125c` on commit 86e5312 repeated the same three codes and drifts, and its third step at code 363.339 drifted +0.07 ps a cycle, which ended the search. Every lock row of the bench was met there. Each step of the search runs the three ten-cycle decks again, so the bench took 1885 CPU s and 608 s of wall time, against 1163 CPU s at ss when one step sufficed. The cost of the search is not yet brought down.
