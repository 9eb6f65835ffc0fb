# Behavioural oscillator starts with a large excess phase

The first behavioural closed loop started 364 ps from the reference instead of 100 ps and then drifted away from lock. The excess-phase node of the Verilog-A oscillator had a 1 fS leak so that the operating point was defined. At the operating point the leak sets that node to 1e6 times the frequency error in hertz, which at the reset DAC code is many cycles.

The phase integration is now switched on only after a start time (parameter `start`), and the node carries no drive before it, so the operating point leaves it at zero. The first divided edge then falls exactly at `first_edge`.
