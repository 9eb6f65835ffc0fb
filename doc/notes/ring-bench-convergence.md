# Ring bench at 30 Newton iterations a time step

The first transient of the whole ring bench deck (about 255 devices with the divider) took 17 ms of CPU a time step, about three times the expected cost. ngspice's rusage on the same deck without the divider and the DAC showed 23,239 iterations for 790 time points.

Two faults were found. The wire capacitors in the oscillator cells were written as `cwire` without quotes, which ngspice reads as a capacitor model name, so the local nets had no wire load. With the quotes fixed the deck still needed 15 iterations a step. The default abstol of 1 pA is tighter than the BSIM-CMG currents of the large m-factor devices settle to, so most steps iterated to the limit. With abstol=1e-10 the whole deck takes 3.2 iterations a step and 1.4 s of CPU for each nanosecond simulated at a 3 ps maximum step.
