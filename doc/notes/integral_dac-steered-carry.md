# Steered integral DAC with the binary part fed from the next unit

The carry fix of design review L7 was tried as a change of `integral_dac` in four attempts. None of them is in the cell yet, so the row `dac_carry` still reads the present cell.

## The circuit tried

Each of 32 units (pmos_rvt, l = 40 nm, 8 fins, at vtail) is always conducting into one of three nodes. A unit that is on goes to `ring_top`. The unit that turns on next (unit k while `unary_n[k]` is high and `unary_n[k-1]` low) goes to the node `binary`. Every other unit goes to `dump`. Unit 31 never goes to `ring_top` and feeds `binary` for codes 992 to 1023. From `binary` a divider of switch pairs in triode, 1, 2, 4, 8 and 16 slices wide with one more slice always to `dump`, sends `binary_n` weights to `ring_top` and the rest to `dump`. A carry then hands the whole current of the unit that fed the divider to `ring_top`, so the units' mismatch no longer enters the step.

Because the divider slices work in triode, the split depends on the voltages at their far ends. With `dump` above `ring_top` by e, the error at a carry is about e over the divider's drop in LSB, and at a mid transition about 1/32 of that, so the divider tolerates a few millivolts at `dump`. `dump` is held by a flipped voltage follower: a pmos diode from `ring_top` sets a level, a matched pmos follows it at `dump`, and an nmos sink absorbs the dumped current. The diode takes about 2.7 uA from `ring_top` at all codes.

The direct switch of each unit is sized so that its drop equals that of the two series switches and the divider on the other path, so that the unit's drain sits at the same voltage in both states.

## Attempts

Every figure below comes from prototype decks at tt_0p70v_25c, trim 67, with `ring_top` held at 0.517 V by a source, the bias and tdc_dac as transistors, and the cell written as SPICE by a script outside the project. One LSB is the run's span over 1023. The mismatch seeds are those of the dac bench's writer.

| Attempt | Change | Result |
|---|---|---|
| 1 | one CMOS inverter (rvt, 1 fin) per control for the complementary gates, divider of 2 fins a slice | Operating points from scratch took 2.6 s each against 0.5 s for the present cell, and 3 of 128 failed in the bias start-up. A sweep with ramped controls needed gmin stepping at 248 of 1270 points (4 minutes a run). A transient of the 128 codes stopped with a time step too small at the eighth code edge. The ramped sweep with `dump` held by an ideal source, for diagnosis only, gave a worst carry of +1.31 LSB and a worst mid transition of +0.99 LSB. |
| 2 | inverters skewed low (nmos_slvt 4 fins, pmos_rvt 1 fin at 80 nm), divider of 1 fin a slice, a standing 4-fin source into `dump` | Transient of 0.6 ns windows, about a minute a run. Nominal: worst carry +1.23 LSB, worst mid +1.01 LSB, `dump` within 3 mV of `ring_top`. Seed 5: carry -1.82 LSB, mid +1.43 LSB. Seed 1 stopped with a time step too small at the second code edge. |
| 3 | two inverters per control, so that every pair of switches makes before it breaks | Stopped at the first code edge with a time step too small, at a node of the first inverter. With `chgtol=1e-17` it ran, at about 9.5 CPU minutes a run, or about 85 minutes a corner for nine runs. |
| 4 | no inverters, nmos_slvt switches for the paths that must conduct while a control is high | A sweep of all 128 codes took 13 s. The nmos switches have only about 0.18 V of gate drive above `ring_top` and dropped 86 to 150 mV, so the units fell out of saturation. The worst carry was +8.8 LSB nominal. |

## Cause

The complementary gates need inverters inside the cell, because the controls stay active-low only. In every run that stopped, the failing node was an inverter output or a unit drain at a control edge, where a gate that couples into a switch channel pushes the inverter's resting device through zero drain voltage, and the simulator then stops on a time step too small. In attempt 2 the nominal devices and seed 5 stayed within 4 LSB, but a bench that stops on a mismatch seed can't judge the row, and the other six seeds were not run.

## Next step

Give the cell complementary controls from the logic (a `unary_p` and `binary_p` bus driven by the same flops), which removes every inverter from the cell and keeps the controls' code as it is, or find simulator settings under which attempt 2 runs every seed within about 2 CPU minutes a run. Either needs the loop and model benches to be run again with the new cell before it lands, because they run the DAC in their own transients.
