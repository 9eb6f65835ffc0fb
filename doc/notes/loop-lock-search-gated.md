# Ten-cycle runs start off lock after a search with the PFD gated

The lock code search measured the fb period of free-running runs with the PFD gated and ended within 1.5 ps a cycle of the reference. In the loop bench at tt before the change, the gated ring at the fitted code lay 0.04 ps a cycle from the reference, and the run without a step then drifted from -0.8 to 6.6 ps over its ten edges. An earlier run at ss drifted from 0.1 to 13.8 ps.

At zero error the PFD still sends UP and DN pulses of its reset width, and the two steering shares differ (beta 0.2125 with UP and 0.2310 with DN at tt), so the live loop runs slower than the gated ring at the same code. The gated runs also held the logic loading throughout, so the DAC sat at the integer part of a code with a fraction, while the ten-cycle runs dither around the whole code.

The search now runs with the PFD working at zero error. A short run at the lock code run's code, with the reference on its fb edge, gives the code for the ten-cycle runs, and the run without a step there must drift by at most 1.5 ps a cycle, or the search takes one more code and then fails the bench. At tt the short run drifted by 1.45 ps a cycle at the fitted code 500, and the run without a step at 502.5 by 0.63 ps, with its largest error 2.53 ps. The row `lock_step_free` holds that error to the flash's dead zone.
