# Band search counted one cycle too many

The first band search took the count at the start of a window from the synchroniser output before the window's first edge, and the count at the end from the output one edge after the window's last edge. Each 32-cycle window therefore spanned 33 reference cycles and read about 3% fast. In `band_search_tb` at N = 8 with the ring 30% slow, band 12 at 4.2% below the target counted 32 and was kept, and the search chose band 12 where band 11 lay within 0.3% of the target.

The end count is now registered on the last edge of the window, so both samples pass the same synchroniser delay and the window spans exactly its length. A short window can still misjudge a band within one count of the target, so the found band is measured again over 64 cycles, followed by its neighbour on the far side of the target. The bench checks every N and 12 targets between them, slow and fast rings, and the number of cycles.
