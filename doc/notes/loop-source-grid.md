# Settling run stops at a reference corner on the logic's time grid

The first settling runs at tt stopped with "Timestep too small" at 29.0 ns, exactly on a corner of the reference pulse, after 28 s of CPU. With the logic's d_cosim delay cut from 10 ps to 1 ps the same deck stopped at 21.0 ns, again on a reference corner. The same deck with the logic replaced by fixed levels ran to its end, and so did the deck with the reference moved 0.7 ps later, which then ran the whole 300 ns.

The logic runs in Icarus on a 1 ps time grid, and the failures only came on source corners that fell on that grid while the co-simulator was active. The bench now places every corner of its own sources (reference, reset, load, the logic's clock burst and the PFD gate) half a picosecond off the grid. No settling or transistor run has stopped on a corner since.
