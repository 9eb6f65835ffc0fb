# Reference lost during a change of N

During a change of N the tile runs on the reference, and the reference-domain logic that would end the change is clocked by that reference. If the reference stops while the loss detector is masked, nothing flags it, the clock switch keeps the tile on a stopped clock, and the tile stays stopped for good. The detector must therefore stay armed through the whole change. It times the interval since the last reference edge in ring cycles, which it reads as fb cycles of the divider that keeps running across the change, with a threshold taken from the N being loaded. That threshold must not be reached while the reference is present at the fastest ring frequency the loaded band and code can give, and must be reached within two reference periods at the slowest. One threshold can meet both only while the fastest ring frequency that the change can leave is below twice the slowest, so the logic's description must state that bound and the spread of the loaded band and code that keeps it, including the drift of a trim held since calibration. On the flag, and without waiting for a reference edge, the PFD is gated, the N, band and code that the divider and the DAC hold at that moment are kept, and the switch is moved to the PLL through `ref_lost`, which clears the reference enable of the clock switch without a reference edge. The code of four cycles earlier, which the lock case selects, is not used during a change, because it belongs to the previous N. Nothing of this was simulated, because the sequencer and the reference-loss logic are not built yet.
