# The jitter deck has no operating point with the PFD running

The kicked ring deck of the jitter estimate first held the PFD's `gate` high from the start. At tt, band 5 and DAC code 403, the operating point failed in dynamic and true gmin stepping, in source stepping and in the transient operating point, while the same deck at codes 0 and 512 converged. With both PFD inputs low and `gate` high, the PFD's reset loop has no settled state, so convergence depended on the rest of the circuit.

`gate` is now held low through the operating point and rises at 0.3 ns, ahead of the first reference edge at 0.5 ns. The operating point then converges at every code tried.
