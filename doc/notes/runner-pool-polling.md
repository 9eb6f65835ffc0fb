# Runner pool scanned the process table at every turn

The first whole run with the machine-wide limit on ngspice processes showed each waiting bench's tclsh at 17 to 33% of a core, 3.5 CPU minutes for one of them twelve minutes into the run. Every task of `spice::parallel` that waited for a place read the stat file of every process on the machine at each turn of the pool's loop, every 100 ms, and the tdc bench alone had nine such tasks.

The count of other processes' runs is now read at most every half second and shared by the tasks of a bench, and the loop turns every 250 ms. Nine stand-in runs of 6 s on a limit of two cores then took 0.22 s of the pool's own CPU over 30 s of wall time. That run was stopped and the whole run made again from the start.
