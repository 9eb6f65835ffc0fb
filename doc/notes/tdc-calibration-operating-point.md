# Calibration deck without an operating point under mismatch

With the summed bias, the calibration deck of mismatch seed 3 at tt found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, although the 1 nS shunt on every node was in place. The tdc bench then stopped at that seed, so no tdc figure of the corner was judged. The same deck converged for the nominal devices and for the other seeds, and the seed had converged with the earlier PTAT bias.

`trim::calibrate` now repeats a run that reports no operating point once from rest (`uic`), every node at 0 V and the supply on, as at power-up. The bias starts itself before the logic starts the calibration at 18.1 ns, and the calibration runs for several hundred nanoseconds after that. A run from rest that fails as well is an error.
