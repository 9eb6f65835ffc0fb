# Integral DAC not monotonic at the unary carries

The first cut mirrored the binary part from one pmos_rvt fin at vtail into a diode of 16 nmos_rvt fins at l=40n, so that each sink fin took one LSB, with one unary unit (two fins) equal to 32 LSB. With the unit diode of tdc_dac at 50 uA and ring_top held at 0.48 V, the binary LSB measured 0.72 uA and the unary unit 17.1 uA (0.54 uA a LSB), so the current fell by 5.3 uA, about 7 LSB, at every carry from code 32k+31 to 32k+32.

The reference fin had about 0.4 V across it, set by the nmos diode, while the unary fins have about 0.2 V, and at l=40n the rvt output conductance made the reference 1.3 times stronger. A change of the diode to 21 fins matched the two at that current only. At the 12.8 uA unit current that the trim gives at tt the same DAC stepped by +5 LSB at the carries, because the output conductance falls with the gate drive.

The sink mirror now runs at l=160n, with a diode of 17 fins and sinks of 1 to 16 fins. Its gate sits near 0.5 V, so that the reference fin sees about the same drop as a unary unit at every current, and the seventeenth fin takes out the remaining 7% excess of the binary part. With ring_top at 0.48 V and unit currents of 11.7, 12.8 and 14.1 uA the step at the carry from 511 to 512 is +0.39, +0.40 and +0.41 uA, against an LSB of 0.67, 0.73 and 0.80 uA, so that the DAC is monotonic at all three.
