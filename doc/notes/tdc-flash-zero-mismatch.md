# Flash zero moves by more than 0.1 step with mismatch

With mismatch the flash code at plus or minus 0.4 of a step reads one step off at four of the eight fixed seeds at tt_0p70v_25c (`signoff sim signoff/kumex.toml tdc`, transistors): `code_plus_0p4` read 1 at seeds 1 and 4, and `code_minus_0p4` read -1 at seeds 6 and 8. The code at zero error read 0 at every seed. Each case was read at the next reference edge with `fb` one ring period wide, as the logic reads it. Without mismatch all three read 0.

The mid-tread line places zero error half way between tap 4 and tap 5, so a case at 0.4 step keeps 0.1 step, about 1.6 ps, from the next threshold. Each tap and the stop unit are separate delay units, and the point where a unit's output falls is set by the threshold of its output inverter (2 p fins and 8 n fins at 40 nm) on a short ramp. The likely cause, estimated from those sizes and not separated by simulation, is that the thresholds of a tap and of the stop unit differ by a few millivolts, which on a flash ramp is a few picoseconds.

This is not mended. Larger output inverters in the delay unit, or a trim of the stop unit's load, would narrow the spread. The rows on the three codes stay as they are.
