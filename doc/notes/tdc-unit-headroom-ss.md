# Delay unit current source leaves saturation at ss

At ss (0.665 V, 125 C) the 32 C replica gave 4.46 ns at trim code 0 and 5.02 ns at code 64, 12% apart for a current ratio of 1.4. The trim could not reach 4 ns. At tt the same codes gave the expected ratio.

The ramp ran up to the output inverter's threshold, about 0.33 V, through a 4-fin switch carrying four times the earlier current. Near the end of the ramp the current source had under 0.2 V across it and was in triode, so more current shortened the delay far less than in proportion.

The output inverter now has 8 n fins to 2 p fins, both at 40 nm, which lowers its threshold, and the switch has 16 fins. The codes for 4 ns now sit between 60 and 80 at all three corners.
