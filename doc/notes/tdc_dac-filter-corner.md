# The vtail filter's corner above 100 kHz

With the integral path idle in lock, the jitter budget needs the vtail filter's corner below 100 kHz at every corner and crossing. The filter was 100 kOhm times rscale with a gate capacitor of nmos_slvt (l=1u, nfin=4, m=2700) from `vtail` to vss, and the ring bench gave its corner at 110.6 kHz at tt and 157.4 kHz at ss. `vtail` sits between 0.19 and 0.32 V over the corners and crossings, which leaves that capacitor in weak inversion, so its capacitance followed `vtail` and the threshold from 3.3 pF at ss and -40 C to 24 pF at ff.

The resistor stays at 100 kOhm, which the resistor's noise bounds (design review, case L3). Operating points and .ac runs of single devices at the `vtail` of each corner and crossing compared other devices and connections of the kit as the capacitor. The kit's BSIM-CMG models give no capacitance in accumulation. A device held off, with its gate above its source, drain and body for a p device, keeps only its overlap and fringe capacitance, which does not depend on the gate length and hardly moves with bias or temperature.

| Capacitor from `vtail` | Capacitance a fin, ss, -40 C | Capacitance a fin, ff, -40 C | Gate leakage over capacitance, ff, 125 C |
|---|---|---|---|
| nmos_slvt, l=1u, gate at `vtail`, the rest at vss | 0.29 fF | 2.24 fF | 1380 A/F |
| nmos_slvt, l=20n, the same connection | 0.028 fF | 0.067 fF | 1510 A/F |
| pmos_slvt, l=1u, gate at `vtail`, the rest at vdd | 1.5 fF | 2.9 fF | 18500 A/F |
| pmos_rvt, l=20n, held off to vss | 0.021 fF | 0.024 fF | 1100 A/F |
| pmos_sram, l=20n, held off to vss | 0.019 fF | 0.022 fF | 620 A/F |

The capacitor is now pmos_sram (l=20n, nfin=16, m=72000) with its gate at `vtail` and its source, drain and body at vss. Its 1.15M fins give 22.4 to 25.8 pF and hold the corner below 85 kHz at ss with rscale 0.85, where the product of resistance and capacitance is least. It has about twice the gate area of the n capacitor, and more in layout, where each short gate takes a whole gate pitch. It is still one device in the netlist, so no bench's CPU grows with it.

The gate leakage flows through the resistor, so `vtail` sits below the unit diode. In operating points of the ring bench's rejection deck alone, that offset was 0.33 to 1.32 mV over the corners and crossings against 0.04 to 2.47 mV with the n capacitor, the largest at ff, 125 C and 0.665 V in both. Transients of bias and tdc_dac with a tail of 1024 pmos_rvt fins (l=40n) at vdd less 0.19 V, in which `fast` falls at 0.1 us, gave the creep of the tail current after the bypass opens, 0.06 to 2.80% with the n capacitor. The table gives the creep with the new capacitor, what remains of it 9 us after the bypass opens, and the filter's time constant from the ring bench's corner (the oscillator reference, section Results). Every figure is from transistors.

| Corner or crossing | Creep | Remainder after 9 us | Time constant |
|---|---|---|---|
| tt_0p70v_25c | 0.75% | 0.017% | 2.41 us |
| ss_0p665v_125c | 0.96% | 0.028% | 2.59 us |
| ff_0p735v_m40c | 0.63% | 0.009% | 2.17 us |
| ss cold | 0.37% | 0.010% | 2.58 us |
| ff hot, low supply | 1.50% | 0.024% | 2.19 us |
| ss, fast passives | 0.87% | 0.008% | 1.94 us |
| ff, slow passives | 0.75% | 0.032% | 2.93 us |

The longest time constant sets the sequencer's wait in `FILTER` (see the note on the band search during the tail's creep). The figures of the model bench's filter fit, the ring's settling after a trim step (`make ring-settling`) and the jitter estimate were not run on the new capacitor here.
