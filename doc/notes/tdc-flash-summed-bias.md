# Flash line misses one step at ss and ff after the summed bias

With the summed bias the calibration converged to trim 36 at ss and 102 at ff, and `flash_error_steps` reached 1.106 and 1.022 steps at seeds 4 and 8 at ss and 1.019 at seed 3 at ff, against one step. The figures below are flash runs of the TDC bench's deck on transistors, at a held trim and a 5 ps limit on the time step unless a run says otherwise. A positive error is a flash span longer than the C unit.

## Cause

Without mismatch the flash span was +0.43 steps at ss (trim 36), +0.07 at tt (trim 74) and -0.28 at ff (trim 102). At ss, trim 36, the 50 ps and 5 ps limits gave +0.427 and +0.423. This part moves with the corner and not with the trim: at ss it was +0.48 at trim 21.

Mismatch added the rest. Seed 4 at ss, trim 21, was split by the devices that draw an offset, each run against the +0.478 of the same trim without mismatch:

| Devices with mismatch | Flash error |
|---|---|
| all | +1.106 |
| delay unit output inverters only | +0.673 |
| all but the output inverters | +0.915 |
| delay unit input inverters only | +0.605 |
| delay unit switch and clear devices only | +0.651 |

No single device of the unit carries the spread. The output inverter, whose threshold sets the point where each tap falls, carries the largest share, and its 2 p and 8 n fins were the smallest devices of the unit after the input inverter.

## Attempts

Each attempt ran at ss, trim 36, and ff, trim 102, without mismatch.

1. 8 pF on `bias_tdc` in a test copy of `tdc_dac`, against 2 pF. The flash span moved to +0.621 at ss and +0.255 at ff. The nine flash units that start together pull `bias_tdc` and run faster than the replica, which starts alone, and more so at ff. The corner spread fell from 0.70 to 0.37 steps, but four times the capacitor would slow the settling of `bias_tdc` after each trim step from about 25 ns to about 100 ns, against 16 ns between decisions, so the calibration would swing further about its code. Not taken.
2. Input inverter doubled (12 fins): +0.426 at ss, no change.
3. Output inverter doubled (4 p and 16 n fins): +0.216 at ss and -0.411 at ff. Output inverter four times (8 p and 32 n fins): +0.085 at ss and -0.512 at ff. A stronger inverter shortens the flash against the C unit at every corner, with a spread of 0.60 steps between ss and ff against 0.70, and halves the spread of its own threshold under mismatch.

## Fix

The output inverter of `delay_unit` is four times as wide (8 p and 32 n fins at 40 nm), and the flash pitch is 0.1256 C units against 0.1224, which centres the span between ss and ff. At a first stop load of 0.7844 C units the flash gave +0.291 at ss (trim 36) and -0.010 at tt (trim 74), and at the seeds that had failed +0.853 at ss (seed 4, trim 21) and -0.809 at ff (seed 3, trim 95). The stop clock then fell 13.7 ps after the midpoint of taps 4 and 5 at tt against 17.0 ps before the change, so the code at 0.4 step early read -1. The stop unit now carries 0.811 C units, 3.3 ps later.

With the fix the TDC bench (`signoff sim signoff/kumex.toml tdc`, transistors) converged to trim 39 at ss and 102 at ff, and the flash error was:

| Corner | Nominal | Worst of 8 seeds | Seeds |
|---|---|---|---|
| ss 0.665 V 125 C | 0.28 | 0.84 (seed 4) | 0.30, 0.58, 0.14, 0.84, 0.17, 0.19, 0.16, 0.66 |
| ff 0.735 V -40 C | 0.32 | 0.81 (seed 3) | 0.37, 0.04, 0.81, 0.43, 0.33, 0.34, 0.54, 0.17 |
| tt 0.70 V 25 C | 0.01 | 0.60 (seed 4) | 0.05, 0.28, 0.47, 0.60, 0.07, 0.05, 0.18, 0.39 |

The larger output inverter adds gate capacitance to every delay unit's ramp, which the unloaded unit takes out of the C unit, and the trims moved by a few codes (39 against 36 at ss, 102 at ff as before). The replica, the unloaded unit and the extension use the same cell, so the ring, DAC and loop benches, which calibrate through it, see the same small move.
