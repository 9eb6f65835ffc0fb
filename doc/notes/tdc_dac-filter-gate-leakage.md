# Gate leakage of the vtail filter capacitor

The first 150 kHz filter put 90 kOhm between the unit diode and `vtail`, with a capacitor of pmos_slvt (l=1u, 7200 fins) from `vtail` to vdd, so that `vtail` would follow the supply above the corner. The ring bench at tt then ran about 10% slower than before at the same unit current.

At about 0.43 V across its gate, the p capacitor leaks 0.1 uA at -40 C and 0.3 uA at 125 C into `vtail`, all of which flows through the filter resistor. From operating points of `bias` and `tdc_dac` with a 1024-fin tail at 0.35 V, `vtail` sat 9 to 32 mV above the unit diode over tt, ss and ff at -40, 25 and 125 C, and the tail current was 10 to 30% below its value with the resistor bypassed. The error grows with temperature, so it would also have set the held-trim drift.

The leakage over capacitance is fixed by the device, so a smaller resistor with a larger capacitor gives the same drop at the same corner frequency. The capacitor is now nmos_slvt (l=1u, nfin=4, m=2700) from `vtail` to vss, which sits at about 0.27 V and leaks two orders less for a similar capacitance, and the resistor is 75 kOhm. `vtail` is now within 0.1 to 2.3 mV of the unit diode at the same nine points, and the tail current within 0.1 to 2.3% of its bypassed value, the largest at ff and 125 C. Above the corner `vtail` is now held to vss rather than to vdd, so supply ripple above 150 kHz reaches the tail's gate-source voltage.
