# The runner's tests removed the spice folder

The runner's test file asked tcltest for a scratch directory named `spice`. Run from the repository root, on its own or through `tests/run.tcl`, tcltest took the existing `spice/` for it and removed it at the end of the run, with the hand-written levels of the top, the loop and the spine. The scratch directory is now named `spice_runs`.
