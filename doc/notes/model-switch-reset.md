# The clock switch's reset was left undriven

When the logic's reset moved to the d_source table, the behavioural clock switch still read `rst_n` as an analog node, which nothing drove any more. The switch stayed in reset, `ack_ref` and `ack_pll` never rose, and the cold start at tt locked at 17.4 us but never moved the tile to the PLL. The table's `rst_n` now also drives the analog node through a bridge.
