# Transistor run stops at a reference corner at ff

At ff_0p735v_m40c the all-transistor run stopped with "Timestep too small" at 23.05 ns, on the falling corner of the reference pulse, at every step limit the bench tried (5 ps, 3 ps and 2 ps). Every node of the PFD, TDC and logic interface was quiet there, and the node named was the branch of the constant ref_lost source. Moving the reference 0.3 ps later moved the stop by the same 0.3 ps, so the stop follows the reference corner. The settling run and the fit decks ran at ff with a 3 ps limit, and tt and ss ran everything at 5 ps.

The same deck with a reference of raised-cosine edges of the same 20 ps, which gives the solver no breakpoint, ran past the corner at 2 ps and at 3 ps. When a run still stops at 2 ps, the bench now replaces the pulse by these smooth edges and runs it again at 3 ps, then at 2 ps. The ff transistor runs then gave no slip, a correction of -8.85 ps against the 50 ps step and 2.55 mW.
