# Divider and PFD: no DC operating point

The divider's TSPC stages and the PFD's pulse and enable nodes are dynamic. With the clock held, several of them have no conducting path to either rail and settle only through leakage, some near mid supply where the next stage has high gain. ngspice's operating point for the divider alone failed with each of the three model files at 0.70 V and 27 C, with the clock held low or held high (gmin stepping and source stepping both fail). At the ss corner itself it converged with the clock held high, so the outcome depends on the deck rather than on one faulty node. The first divider bench at ss failed the same way with `rshunt=1e9`, and `rshunt=1e8` was needed to converge.

Two transient failures followed. At ff, with a 6.7 ps maximum step, the divider bench stopped at 0.87 ns with "timestep too small". At ss the PFD bench stopped at a reference edge at 15 ns with a 1 ps maximum step.

The scratch benches now start the transient with `uic` and limit the step to 1 ps, which completed every divider run. The PFD bench also needed `abstol=1e-10` at ss, the value the ring bench uses, and then completed at every corner. A deck that must have an operating point with these cells inside can add `.options rshunt=1e8`, which converged at ss.
