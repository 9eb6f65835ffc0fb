# Runs beyond the cores for the loop bench

The whole run starts bench corners in the order of the rows, eight at once, so the loop bench starts about 21 minutes into the spec check and ends last. One whole run let the loop bench start two runs beyond the machine's cores, so that its three chains after the lock code run would go side by side on a full machine.

It made the run slower. With 10 to 11 ngspice processes on 8 cores the same decks cost more CPU: the loop bench at tt took 29.1 CPU minutes against 21.8 in the run without it, the spine bench at ff 12.9 against 9.1 and the model bench at ff 22.6 against 19.4, and the whole run took 56.6 minutes (3397 s) against 48.9, with every row and fault as before. The runner therefore holds every bench to the machine's cores again, and the whole run's time is cut by cutting CPU rather than by reordering it.

Without any extra runs the runner still let a bench with no run going start one on a full machine, so the whole runs counted 8 to 10 ngspice processes on 8 cores. Copies of one short ring deck cost 16.3 CPU s each with 8 processes on the machine and 20.6 s each with 13, so the runner now holds a bench with no run going to the cores as well, and such a bench waits for a free core like any other.

Holding every bench to the cores cost the serial chains instead. In that whole run the loop bench at ff, between its fine sweep and its lock code run, waited about 8 minutes with no run going while benches with runs going took every core that freed, and the whole run took 49.4 minutes (2965 s) against 49.5 for the run before it. The last free core is now kept for a bench with no run going, so that a chain waits for at most one run to end, and no bench starts a run beyond the cores.
