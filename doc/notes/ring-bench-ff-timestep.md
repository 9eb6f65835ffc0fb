# Ring bench stopped at the fast cold corner

At ff_0p735v_m40c both band sweeps of the ring bench stopped early with "Timestep too small". The node named was vtail, and in shorter trials also the bias nodes `degen` and `base_sw`, at times from 37 ps to 1.6 ns, while the waveform of vtail was smooth to within 1 mV. The same decks ran at tt and ss, and the trim decks, which run at a 1 ps step, ran at ff.

A 3 ps or 2 ps step limit let the deck through, while a tighter abstol, vntol, gmin or trap damping did not. A first version kept the 4 ps limit and ran a stopped deck again at 3 ps. At ff every transient of the bench needed the second run, and the bench took 6.1 CPU minutes. The decks now use a 3 ps limit at every corner, and a deck that still stops on "Timestep too small" is run again at 2 ps.
