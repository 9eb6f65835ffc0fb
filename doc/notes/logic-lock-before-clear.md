# Lock reported one cycle after an N change was loaded

The logic bench measured every relock at 36 to 40 ns. The sequencer cleared the lock detector on the edge that loaded the new N, so for the first cycle of `RELOCK` the detector still showed the lock of the old N, and `lock` rose for one cycle before the loop had measured anything at the new N.

The detector is now cleared as soon as the tile moves to the reference, and `lock` is held low on any cycle that loads a code or clears the detector. The logic bench requires a relock of at least 64 cycles, and `kumex_logic_tb` checks that no lock is reported within 64 cycles of a load. The same bench with the old sequencer fails both.
