# A run that cannot open its logic hangs

With a d_cosim library at a path that ngspice could not open, the runner's test deck printed `Unable to open input file` and then waited, without using CPU, until its wall-clock time-out of 40 minutes. An earlier case ran on without its logic instead, and ngspice exits 0 either way.

The runner now takes such a line (an input that could not be opened, a missing include, a d_source table that could not be read) as a failure, and `spice::finish` reads each running deck's log as it grows and stops the run as soon as the line appears. The compiled logic is linked into every run folder under its lower-case name, so that a checkout whose path holds capitals runs the logic, and the runner tests run the same deck from such a folder both ways.
