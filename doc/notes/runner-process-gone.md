# A process that ends while the runner reads it

The project's CI run of commit 880f239 failed when the tdc bench exited with 1 at ss_0p665v_125c, right after its nominal calibration, while every other bench passed. The bench's log held no ngspice failure. The runner counts the machine's other ngspice runs from the stat files under /proc, and a process that exits between the open and the read of its stat file makes the read fail with "no such process". That error was not caught, so it ended the whole bench. The same run of the bench at ss here did not meet the race.

Every read of a stat file now goes through `spice::process_status`, which takes a failed open or read as a process that has gone. The runner tests open the stat file of a short process, let it end and check that the read fails and that `spice::process_status` returns nothing.
