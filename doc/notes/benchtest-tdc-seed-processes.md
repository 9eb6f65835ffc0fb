# TDC bench ran its seeds one at a time

The TDC bench was written to run its mismatch seeds two at a time in child processes, but its loop counted the list that holds a job and its pipe, two entries for each job, against a limit of 2, so only one child ran at a time. With a calibration of several CPU minutes in every seed the bench took twice the wall time it needed. The loop now counts two entries for each job, and `KUMEX_JOBS` sets another number of processes through `spice::jobs`, as in the other benches.
