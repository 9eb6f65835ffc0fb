# Transistor decks stop when the time step may grow past a few picoseconds

The settling deck was first given a largest time step of 50 ps, so that the quiet part of each reference cycle would cost few steps. It stopped at 1.03 ns with "Timestep too small". The cause was narrowed to transistor cells alone: the reference buffer driving three further inverters stopped at the first reference edge with a largest step of 10 ps or 20 ps and ran to the end with 5 ps. Tightening reltol to 1e-4 or chgtol to 1e-17 also let a 50 ps limit run, but the settling deck then took more time points than with a 5 ps limit (10,642 against 8,300 over 40 ns).

At ff the oscillator fit deck stopped 31 ps after the operating point even with a 5 ps limit, at the bias and tdc_dac nodes. It ran with 3 ps, with 2 ps and with chgtol=1e-17, and failed with gear integration, with reltol=1e-4 and with trtol=1.

Every deck of the loop bench runs with a 5 ps limit first. A run that stops with a time step too small is repeated with 3 ps and then 2 ps, and the log says so. The CPU time of the failed attempt is counted in the run's figure.
