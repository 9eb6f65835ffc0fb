# The extension never sampled with fb one ring period wide

The extension started its units on `ref` OR `fb` and its sample unit on `ref` AND `fb`. The divider's `fb` is high for one ring period, 267 ps at 3.75 GHz, so with `fb` leading by more than that the two were never high together, the sample clock never fired, and `region` kept the previous cycle's value. The bench drove `fb` with a half-period pulse and never saw it.

`ref` and `fb` now each set a latch on their rising edge, a true single-phase flop with its data at the set level and a clear on every dynamic node. The units start on the first latched edge and the sample unit on the second, and two inverters after the sample clock clear both latches. On one transient at tt, code 67, with `fb` one ring period wide and `ext_on` high, the region thermometers read 00011, 00111 and 01111 with `fb` 0.5, 1 and 2 ns late and the same with `fb` 0.5, 1 and 2 ns early, each on the reference edge after its measurement.

The same run showed that `lead`, taken on the `fb` edge, belongs to the next measurement when the next `fb` edge leads the reference edge that reads it. A case followed by `fb` 2 ns early read the `lead` of that edge, which falls on the falling reference edge and read high. The bench orders its cases so that each is followed by one of its own sign, and the reference manual states the pairing.
