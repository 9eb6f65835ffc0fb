# Clock switch: reset cut the pulse at the tile

In the first clock switch, `rst_n` cleared every stage of both synchronisers and both enables at once, through the clear inputs of their latches. A reset asserted while the PLL was selected and its clock high ended the high phase at once, so the tile saw a pulse as short as the time from the PLL edge to the reset. A reset 60 ps after a PLL edge gave 61 ps at the tile pin against 106.67 ps. The switch also reported only the PLL enable on its `ack` output, so a request back to the PLL during a pending switch could not be told from a finished one.

## Fix

Reset now enters each synchroniser as a withdrawn request. `request_pll` and `request_ref` are three-input NOR gates with the inverted `rst_n` as the third input, so a running clock clears its enable on one of its own falling edges, after the four PLL stages or the two reference stages. The clears of the latches now come from a held clear, the NOR of `rst_n` and a copy of it delayed by 300 kOhm and 50 fF. It acts only when reset has been low for 11.15 ns at tt_0p70v_25c, 13.83 ns at ss_0p665v_125c and 8.70 ns at ff_0p735v_m40c in the spine bench's start run, longer than the two reference periods in which the reference enable clears through its synchroniser, so it meets a running clock's enable already cleared and clears a stopped clock's enable without an edge. `ref_lost` still clears the reference enable at once. Each enable has its own output, `ack_pll` and `ack_ref`.

The delay's capacitor is discharged at power-up, so a reset that is low from power-up clears both enables at once, and the ring's first narrow pulses never reach the tile.

## First attempt

The first cut of the fix, with 500 kOhm in the delay, recharged it only through its resistor. The spine bench's sequence at tt_0p70v_25c, on the schematic, released the power-up reset at 0.3 ns and asserted the first reset mid-clock at 3.95 ns, when the delay had charged to about a seventh of the supply. The held clear then acted at once, `ack_pll` fell 100 ps after the reset, and the tile saw a pulse of 74.3 ps. A two-fin PMOS now recharges the delay within about a nanosecond of release, and the same sequence clears the enable on a falling edge.

## Figures after the fix

The spine bench on the schematic, with the ring driving the switch, gave the shortest pulse at the spine end below, over the sequence, the start and eight mismatch seeds. Every reset mid-clock cleared the PLL enable on a falling edge about 1 ns after the reset at each corner.

| Corner | Sequence | Start | Worst seed | Held clear |
|---|---|---|---|---|
| tt_0p70v_25c | 129.8 ps | 121.1 ps | 124.9 ps | 11.15 ns |
| ss_0p665v_125c | 125.2 ps | 122.2 ps | 118.1 ps | 13.83 ns |
| ff_0p735v_m40c | 131.1 ps | 122.8 ps | 126.2 ps | 8.70 ns |

At ff the held clear comes 0.7 ns after the latest synchronised clear of the reference enable, two reference periods, and 0.2 ns above the bench's own bound of two periods and 0.5 ns. A larger resistor in the delay would widen that margin at the cost of a longer wait for a stopped clock.

The fault `switch_enable_clear` puts the first cut's clear back on the PLL enable alone. Under it the spine bench at tt_0p70v_25c gave a shortest pulse of 79.9 ps in the sequence, where the reset 0.25 of a ring period after a rising edge cut the high phase at 6.81 ns, and a held clear of 0.05 ns.
