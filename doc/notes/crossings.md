# Benches at the crossings of the specification's ranges

The crossings are ss devices cold (ss at -40 C and 0.665 V, rscale 1.15, cscale 1.10), ff devices hot at low supply (ff at 125 C and 0.665 V, rscale 0.85, cscale 0.90), and passives against transistors (ss at 125 C and 0.665 V with rscale 0.85 and cscale 0.90, ff at -40 C and 0.735 V with rscale 1.15 and cscale 1.10). `make crossings` runs the ring, tdc and spine benches there through `signoff sim` with `--at`. The dac and loop benches take too long for this run and are left out.

`--at` takes one name with its values. `--at vdd=0.665,temp=125` stops with "SIGNOFF ERROR: at.vdd takes numbers", because commas make a sweep of one name. Two options, `--at vdd=0.665 --at temp=125`, set both, and the run folder is then named `ff_0p735v_m40c_temp_125.0_vdd_0.665`.

## Runs of make crossings

`make crossings` was run whole on the tree with the summed bias and the 75 kOhm vtail filter, with one ngspice run at a time in each bench. The ring and spine benches and the tdc bench at ss with fast passives finished in that run. The tdc bench at the other three crossings ran out of the bench's time limit on a loaded machine and was run again with two runs at a time on the same circuits and the one runner. The spine figures come from the spine bench as it was before it was driven from the transistor ring. Every figure comes from transistors.

| Figure | Limit | ss cold | ff hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| Trim code, nominal devices | | 32 | 111 | 107 | 42 |
| Trim code over 8 seeds | | 10 to 46 | 99 to 117 | 97 to 113 | 17 to 59 |
| Lowest band's low end | at most 2.0 GHz | 1.128 GHz | 1.575 GHz | 1.367 GHz | 1.449 GHz |
| Highest band's high end | at least 3.75 GHz | 4.595 GHz | 5.586 GHz | 4.996 GHz | 5.814 GHz |
| Band overlap | at least 1 MHz | 104.3 MHz | 220.2 MHz | 140.5 MHz | 236.8 MHz |
| vtail loss at 10 MHz | at least 26 dB | 25.04 dB | 38.62 dB | 32.45 dB | 41.8 dB |
| Steering spread | at most 3% | 1.03% | 0.14% | 0.84% | 0.23% |
| Replica error, worst seed | at most 3% | 0.59% | 0.99% | 0.55% | 0.57% |
| Flash step error, worst seed | at most 1 step | 1.212 steps | 0.68 steps | 0.69 steps | 0.68 steps |
| Replica clear | at most 0.3% | 0.030% | 0.014% | 0.039% | 0.015% |
| Flash code at 0.4 step late, seeds off | 0 | none | 5 of 8 | 3 of 8 | 2 of 8 |
| Flash code at 0.4 step early, seeds off | 0 | 3 of 8 | none | 1 of 8 | none |
| Extension regions and signs | 0 | 0 in every case | 0 in every case | 0 in every case | 0 in every case |
| Shortest pulse at the spine end | at least 106.67 ps | 115.2 ps | 124 ps | 123.4 ps | 120 ps |
| Duty under mismatch | 47 to 53% | 53.0% | 48.32% | 47.86% | 51.65% |

Two figures miss at ss cold. The vtail filter's n capacitor falls to about 3.3 pF there, so the loss at 10 MHz missed, and the resistor is now 100 kOhm (see the note on the filter's capacitor at ss and -40 C, with the ring bench's figures at that crossing after the change). The flash step error of seed 4 is 1.212 steps against 1, where the tdc bench at the three corners gives at most 0.84. Its cause is not traced yet. The flash codes at 0.4 step miss at every crossing, as they do at the corners, because under mismatch the flash zero moves by more than a tenth of a step. The trim range holds at every crossing and seed, with 10 codes to spare at the low end at ss cold and 10 at the high end at ff hot.

## Bias cell at the crossings

Operating points and 20 us start-up transients of `bias` and `tdc_dac` (trim 64, bypass open, a 1024-fin tail at 0.35 V) were run at every crossing and at both temperature ends of the three corners. The start-up sense node sat below 7 mV and the tail reached its final current in every case (see the note on the bias start-up).

The bias current that gives 4 ns at trim code 0 was measured at each crossing with the earlier bias, and is listed in the note on the trim range at the crossings. Against the summed bias at the same conditions, it gives the trim codes below. They are estimates from operating points, and the ff hot case agrees with the calibration above within two codes.

| Crossing | Bias current | Current for 4 ns at code 0 | Estimated trim code |
|---|---|---|---|
| ss cold | 2.96 uA | 2.49 uA | 30 |
| ff hot, low supply | 3.49 uA at 0.735 V | 1.41 uA | 112 |
| ss, fast passives | about 3.66 uA | not measured | |
| ff, slow passives | about 2.86 uA | not measured | |

These estimates agree with the calibrated codes of the runs above within two codes.
