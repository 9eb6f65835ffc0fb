# Benches at the crossings of the specification's ranges

The crossings are ss devices cold (ss at -40 C and 0.665 V, rscale 1.15, cscale 1.10), ff devices hot at low supply (ff at 125 C and 0.665 V, rscale 0.85, cscale 0.90), and passives against transistors (ss at 125 C and 0.665 V with rscale 0.85 and cscale 0.90, ff at -40 C and 0.735 V with rscale 1.15 and cscale 1.10). `make crossings` runs the ring, tdc and spine benches there through `signoff sim` with `--at`. The dac and loop benches take too long for this run and are left out.

`--at` takes one name with its values. `--at vdd=0.665,temp=125` stops with "SIGNOFF ERROR: at.vdd takes numbers", because commas make a sweep of one name. Two options, `--at vdd=0.665 --at temp=125`, set both, and the run folder is then named `ff_0p735v_m40c_temp_125.0_vdd_0.665`.

## Runs with the summed bias

| Crossing | Bench | Result |
|---|---|---|
| ff hot, low supply | ring | `trim::calibrate` converged to code 110 of 127 after 1250 ns, with the 32 C replica 1.33% from 4 ns (no mismatch), in 747 CPU seconds. The bench was stopped during its band sweep to free the machine, so no band figure was measured. |
| ss cold | ring, tdc, spine | not run |
| ff hot, low supply | tdc, spine | not run |
| ss, fast passives | ring, tdc, spine | not run |
| ff, slow passives | ring, tdc, spine | not run |

## Bias cell at the crossings

Operating points and 20 us start-up transients of `bias` and `tdc_dac` (trim 64, bypass open, a 1024-fin tail at 0.35 V) were run at every crossing and at both temperature ends of the three corners. The start-up sense node sat below 7 mV and the tail reached its final current in every case (see the note on the bias start-up).

The bias current that gives 4 ns at trim code 0 was measured at each crossing with the earlier bias, and is listed in the note on the trim range at the crossings. Against the summed bias at the same conditions, it gives the trim codes below. They are estimates from operating points, and the ff hot case agrees with the calibration above within two codes.

| Crossing | Bias current | Current for 4 ns at code 0 | Estimated trim code |
|---|---|---|---|
| ss cold | 2.96 uA | 2.49 uA | 30 |
| ff hot, low supply | 3.49 uA at 0.735 V | 1.41 uA | 112 |
| ss, fast passives | about 3.66 uA | not measured | |
| ff, slow passives | about 2.86 uA | not measured | |

The trim range holds at ss cold and ff hot without mismatch, with 30 and 15 codes to spare. The TDC bench's mismatch seeds moved the tt trim by up to 27 codes, so the ff hot crossing is not shown to hold under mismatch.
