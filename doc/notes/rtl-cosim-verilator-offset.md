# Verilator co-simulation loses a port that does not start at bit 0

The second cut of `loop_cosim` declared the upper part of the output vector as `outputs_high[46:32]`, so that its bit numbers matched the 47-bit vector. Icarus ran it correctly. Built by vlnggen for Verilator and run with the same deck, `ext_on` and the unary controls matched Icarus in every cycle but `integral_code` read 0 throughout, where Icarus read 512, 300 and then the accumulated codes.

The Verilator shim reads output bit i of a port as bit i of the stored value, counting with the declared bit numbers, while Verilator stores every port from bit 0. Bits 46:32 therefore read past the 16-bit word that holds them. The shim also shifts a 32-bit integer, so it cannot pass a port wider than 32 bits either. Declaring the port as `outputs_high[14:0]` fixed it. Both simulators then gave the same value on every observed output in each of the 40 cycles of the deck.
