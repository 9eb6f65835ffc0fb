# Co-simulation hangs on an output port wider than 32 bits

The first cut of `loop_cosim` packed all 47 outputs into one port, `outputs[46:0]`. Through d_cosim with Icarus, ngspice stopped in the first microsecond of the transient and held one core at 100% with no further output. A 160 ns deck that runs in under a second was still running after ten minutes.

The Icarus shim of d_cosim keeps one 32-bit value for each port and walks the changed bits with a 32-bit mask that starts at the port's top bit. For a wider port that shift is out of range, the mask starts too low, and a changed bit above it is never cleared, so the loop never ends. Bits above 31 are not passed at all. Reduced test modules confirmed it: 32 bits changing together in one port ran, 33 hung, and a 48-bit port hung on a single change of bit 31.

The output vector is now declared as two ports, `outputs_high[14:0]` for bits 46:32 and `outputs_low[31:0]` for bits 31:0, in that order. d_cosim takes the nodes of each port most significant bit first, in the order declared, so the node list of the instance is the same as for one 47-bit vector. The input vector has 27 bits and stays one port. The test `rtl-cosim` runs the deck through d_cosim and would hang into its timeout if a port grew past 32 bits again.
