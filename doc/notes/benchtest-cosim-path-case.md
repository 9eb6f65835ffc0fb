# Calibration lost its logic in a folder with capitals

Calibration decks run in folders named with capitals (`T1`, `T2`, `T3`) either stopped at 0 s with no CPU time spent, or ran on to the bound of 100 decisions with the trim held at 0. ngspice had lowercased the path of the compiled logic in the d_cosim model line (`.../t1/calibration_50ps/trim_cosim.vvp: Unable to open input file`) and reported mismatched port counts of 4/0 and 11/0. `trim::compile` now refuses a folder with capitals in its path. The folders that `signoff` makes are lower case.
