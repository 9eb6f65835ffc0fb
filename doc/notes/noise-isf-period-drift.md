# The free-running ring drifts too much for one period over the kicked run

The first reading of the kicked ring run fitted one period to the whole 40 ns run and took each kick's delay from the jump of the mean residual across it. At tt the period of the free-running ring moved by about 0.3 ps over the run, as vtail settles through its filter after the operating point, and the residuals drifted by a comparable amount between kicks. The ISF samples of one stage node then scattered by about 100 s/C about a smooth curve, and a sample of -773 s/C stood beside neighbours of about +100 s/C.

Each kick is now read with a period of its own, fitted to the crossings of the interval before and the interval after it, with one offset for each node and direction on each side. The same run then gives ISF samples that follow one smooth curve for each stage node, shifted by a third of a cycle from one stage to the next.
