# Drift bench stopped at the fast cold corner

At ff_0p735v_m40c the run at -40 C stopped with "Timestep too small" at vtail. The decks ran the ring at a 4 ps step limit, and a deck that failed was run again with reltol 1e-4, which stopped in the same way at 1.52 ns. The ring bench had already met the same stall on the bias nodes at that limit and found that a tighter tolerance does not help while a 3 ps or 2 ps limit does.

The drift decks now run at 3 ps, and a run that stops on "Timestep too small" is repeated once at 2 ps. The reltol retry is gone. At ff every deck, the one at -40 C included, ran at 3 ps without the second run.
