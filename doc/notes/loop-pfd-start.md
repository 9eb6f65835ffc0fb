# Settling run loses its first reference edge to the PFD's power-up state

The first settling run with the transistor PFD started from a 100 ps error and reached 800 ps after one cycle, then slipped a cycle and ended 87 ps off after 300 ns. At the operating point both UP and DN sat at 0.67 V. The first reference edge found UP already set, the reset then cleared both outputs 80 ps later, and the fb edge that followed set DN, which no reference edge cleared for the next 3.9 ns.

The PFD's `gate` input holds both outputs off without a clock. The settling and transistor runs keep `gate` low from the start and raise it 0.4 ns before the first reference edge reaches the PFD. The same run then fell from 100 ps to 81 ps after one cycle, as the proportional gain predicts.
