# Integral DAC steps at the unary carries

The integral DAC is segmented. Its upper five bits turn on up to 31 unary units of 32 LSB, and its lower five bits switch binary weights of 1 to 16 LSB, so that the carry from 511 to 512 swaps one unary unit for the whole binary part instead of every device of a binary DAC. Each carry from 32k + 31 to 32k + 32 still trades one unary unit against the binary part, and any mismatch between the two appears as a step of more or less than 1 LSB.

## How the DAC is drawn

| Part | Devices | Mismatch carried |
|---|---|---|
| Unary units | 31 pmos_rvt sources (l = 40 nm, 8 fins), each its own instance with its own pmos_lvt switch to ring_top | one offset each, so every unit differs |
| Fixed unit | one more source of the same size, always on | one offset |
| Binary part | five nmos_rvt sinks (l = 160 nm, 1 to 16 fins) that take current out of ring_top while their control is high, each one instance | one offset each, scaled by its fins |
| Sink mirror | one pmos_rvt from vtail (l = 40 nm, 4 fins) into one diode-connected nmos_rvt (l = 160 nm, 17 fins) | one offset each, common to every binary weight |

Every unary unit is its own instance, so a carry switches a device with its own offset, and an instance with several fins carries one offset scaled by its total fins, which to first order is the spread of that current. The figure is therefore an honest measure of the carries as drawn. Every instance of a subcircuit would share its offsets in the mismatch copy, but the bench instantiates the DAC once.

## Bench

The `dac` bench finds the trim at the corner with the transistor calibration circuit. A short transient of the ring at DAC mid code, with idle steering, its buffer and the divider at N = 15, gives the mean ring_top voltage at the fastest and the slowest band. The two agreed within 5 mV at every corner, so their mean was used. The same transient then takes the DAC from 512 to 511 at 18 ns and back at 24 ns, and the steps of the mean vtail over whole clock periods after each edge are printed as the vtail kick of each direction. The transient runs at a 3 ps step limit and once more at 2 ps if it stops on a time step too small. The DAC, biased by `bias` and `tdc_dac` at that trim, then drives a ring_top held at that voltage by an ideal source, beside a copy of the ring tail held at the same voltage. An operating point is taken at codes 0 and 1023, at both sides of every unary carry (31/32 to 991/992, 511/512 included) and at both sides of every binary mid transition (15/16 to 1007/1008), once with nominal devices and once for each of the fixed seeds 1 to 8. The carry and mid figures are printed once for each seed, and `signoff` judges each of the eight values. Each seed sets `delvtrand` on every device of integral_dac in a copy of the netlist to a Gaussian of standard deviation sigma_vt / sqrt(nfin * m * l / 20 nm), drawn from the seed, the subcircuit name and the instance name, so that a change in another cell leaves the DAC's offsets as they were. Bias and tdc_dac stay nominal, because calibration trims each die to its own unit current. One LSB is the run's own span from code 0 to 1023 divided by 1023. The step as time is gamma times the step over the whole ring current (tail and DAC at mid code) times the 4 ns reference period, with gamma = 0.8.

| Corner | Trim | ring_top | Nominal worst step | Worst step, 8 seeds | As time per reference cycle |
|---|---|---|---|---|---|
| tt_0p70v_25c | 67 | 0.517 V | -0.84 LSB | -10.5 LSB | 7.2 ps |
| ss_0p665v_125c | 74 | 0.512 V | -5.9 LSB | -11.8 LSB | 7.8 ps |
| ff_0p735v_m40c | 69 | 0.515 V | +0.65 LSB | +14.4 LSB | 10.0 ps |

All figures are transistor operating points from `signoff sim` runs of the bench, and the time column gives the magnitude of the worst step. At the worst carry of six of the eight seeds at tt and of all eight at ss the step is negative, so that carry lowers the current where it should raise it. At ff four seeds step up and four down at their worst carry.

With the mid transitions and the kick added, `signoff sim` of the bench gave the figures below on the present cell (transistors, operating points and the operating transient). The tt run is of the bench on the runner, the ss and ff runs of the same measurement before it moved to the runner.

| Corner | Trim | Nominal carry | Carry, 8 seeds | Nominal mid | Mid, 8 seeds | vtail kick down, up |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 75 | 0.97 LSB | 4.87 to 10.57 LSB | 1.05 LSB | 0.007 to 3.38 LSB | +2.6 uV, -2.7 uV |
| ss_0p665v_125c | 39 | 6.89 LSB | 6.77 to 12.66 LSB | 1.24 LSB | 0.35 to 3.20 LSB | +3.8 uV, -4.3 uV |
| ff_0p735v_m40c | 102 | 0.64 LSB | 7.42 to 14.46 LSB | 1.00 LSB | 0.38 to 4.01 LSB | +1.7 uV, -1.8 uV |

The figures are magnitudes of the step, whose ideal value is 1 LSB, so a flat step reads near 0 (seed 3 at tt reads 0.007 LSB at its worst mid transition, where every mid step of that seed is near 0).

## Cause

At tt the offsets were kept on one group of DAC devices at a time, for each of the 8 seeds.

| Offsets kept on | Binary span | Worst step, 8 seeds |
|---|---|---|
| none | 32.7 LSB | -0.84 LSB |
| unary units | 32.4 to 33.1 LSB | -9.0 LSB |
| sink mirror | 28.9 to 37.3 LSB | -5.5 LSB |
| binary sinks | 32.4 to 35.0 LSB | -3.1 LSB |

The unary units differ from one another by about 3 LSB at one standard deviation (seed 5), and each carry sets one of them against the binary part. The sink mirror scales the whole binary part at once, so its offset appears at every carry. The systematic part is small at tt but reaches 5.9 LSB at ss, where the binary part and a unary unit follow temperature differently. The case holds at every corner. A carry moves the ring by up to about 14 LSB where 1 LSB is meant, which raises the integral gain across that carry by the same factor.

## Proposed change

Feed the binary part from the unary unit that turns on next. Unit k then sends its current to ring_top when `unary_n[k]` is low, and to a binary current divider when `unary_n[k]` is high and `unary_n[k-1]` is low, and the divider's weights of 1 to 16 LSB go to ring_top or to a dump by `binary_n`, with the remaining 1 LSB always dumped. At a carry the unit that fed the divider goes to ring_top whole, so the step is that unit's dumped 1 LSB and the mismatch of the units and of a mirror no longer appears. The controls stay as they are, and each unit needs one more switch pair and an inverter. Enlarging the present devices instead would need about 100 times the fins times length in every unary unit to bring their spread from 3 LSB to the 0.3 LSB that a step within 1 LSB over 31 carries and 8 seeds needs.
