# The 5 MOhm vtail filter resistor dominates the jitter estimate

With the vtail filter of 5 MOhm and 106 fF, the jitter estimate at tt, N = 15, gave 7.8 ps rms from 100 kHz to 125 MHz against the specification's 5 ps. The vtail line alone was 6.9 ps, and the bias cell added 1.6 ps. The resistor's noise reaches every tail, DAC and steering gate below the filter's corner, where the loop no longer suppresses the ring's noise fully, and the ring's sensitivity to its rail current carries it to the output.

The filter is now 90 kOhm with a MOS capacitor of the kit and a bypass switch. The same estimate at tt, N = 15, gives 1.2 to 1.4 ps for the vtail line over two runs, of which the resistor is about 0.9 ps, the MOS capacitor 0.55 ps and the bias mirror's input device 0.5 ps, and about 0.7 ps for the bias cell. The results are in the jitter estimate's reference.
