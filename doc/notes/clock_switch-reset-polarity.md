# Clock switch: clear left the flip-flops set

The first cut of the clock switch cleared each flip-flop through a NOR gate in both the master and the slave latch. The master's NOR forced its output low, which is the stored state of a one. The slave's output was low only while the clear was held. When `rst_n` rose, the slave took the master's value and every flip-flop came out of reset set, with no clock edge needed.

The start run of the spine bench showed it at tt_0p70v_25c on the schematic. With the ring held stopped and `sel` high, `ack` rose 50 ps after `rst_n` rose, before the ring had made one edge. The ring's first narrow pulses then reached the tile pin, and the shortest pulse there was 44 ps against the 106.67 ps limit. In the switching run the reference enable was set after reset in the same way, so the first reference pulse reached the tile before the handshake had run.

The master latch now stores through a NAND gate with the active-low clear, so a cleared master holds the state of a zero and the slave's NOR agrees with it. After the fix the same run keeps `ack` low until the fourth falling edge of the running ring, and the first pulse at the tile pin is a whole one.
