# The dac bench lost an operating point at ff with the held-off p capacitor

In the whole run of `.ci/run` on commit 4ee366f, the dac bench at ff stopped at seed 1: an operating point of its static deck ended on a singular matrix at `n.xtdc_dac.n23#t` and then a time step too small in the transient operating point, after every option set of the bench's retry had been tried. The nominal run and seeds 2 to 8 at ff converged, and tt and ss passed. It is the first dac run with the vtail filter's held-off p capacitor of 72000 units, which the filter's change did not rerun in this bench. Not fixed yet.

ngspice reports this failure as a time step too small in the transient operating point, which the bench's retry did not take for a failed operating point, so no other option set was tried in the whole run. The retry now takes both. `KUMEX_JOBS=8 signoff sim signoff/kumex.toml dac --corner ff_0p735v_m40c` on the tree with that change tried all three option sets at seed 1, and each stopped the same way, so the bench still fails at ff.
