# Dac bench stopped at the fast cold corner

At ff_0p735v_m40c the transient that sets ring_top stopped at 0.86 ns with "Timestep too small" at vtail. The deck ran the ring at a 4 ps step limit. The ring bench had already met the same stall on the bias nodes at that limit and runs its decks at 3 ps, with a second run at 2 ps when a deck still stops.

The operating deck now runs at 3 ps, and a run that stops on "Timestep too small" is repeated once at 2 ps. At ff it ran at 3 ps without the second run.
