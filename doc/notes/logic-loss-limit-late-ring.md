# Loss limit not taken by a ring domain that leaves reset late

The loss detector passed its limit from the reference domain with a marker that toggled only when the limit changed. The ring domain takes the limit when the synchronised marker changes, and its synchroniser leaves reset at 0. When the ring domain left reset after the limit had changed an even number of times, the marker read 0, no change was seen and the limit stayed at its reset value of 63. In `loss_detector_tb` a ring started late flagged a stopped reference 29 ns after the first missing edge instead of within 8 ns.

The reference domain now sends the limit again every 16 edges, so the ring domain takes it within 16 reference cycles of leaving reset. The bench starts a ring after two changes of the limit and checks the limit taken and the flag time.
