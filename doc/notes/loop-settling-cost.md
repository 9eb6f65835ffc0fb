# Settling runs cost three times as much with tail, steering and DAC on transistors

With the current-controlled oscillator at the rail, the settling deck holds 420 devices instead of 333, and the integral DAC, steering and ring tail switch on every step. At tt the 5 ps limit still sets every step (4,666 accepted points in 22 ns), but each step took 8.6 ms of CPU against about 3.7 ms before, so one 75-cycle case took 698 s. A rail capacitance of 300 fF in place of the wire load alone changed neither the step count nor the time, so the cost is the devices themselves.

The case from the lock code now runs 50 cycles and judges cycles 35 to 50. The case 32 codes off keeps 75 cycles, because the integral path slews at a saturated flash (4 steps times the gain each cycle) and needs about 65 cycles to reach the dead zone. The two cases run side by side.
