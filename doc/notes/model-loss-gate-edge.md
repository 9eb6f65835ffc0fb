# Loss drift of 1% from a slow gate edge

With 200 ps edges on every bridged output of the logic, the model bench at tt read a drift of 1.015% after the loss flag in the run that stops the reference 0.3 us after the request of a change to 8. The loop was locked at 2.000 GHz, the fb period that holds the flag was 5233 ps long, and the next was 4041 ps against 4000 ps before the loss. The flag came at 38.1752 us, a few picoseconds before that next fb edge. The logic clears `gate` at the flag, and the PFD saw the 200 ps ramp cross half the supply about 100 ps later, so the DN pulse that the missing reference leaves standing ran 100 ps into the next period at 28% of the ring current. The other five loss cases at tt and all six at ss and ff, where the flag fell earlier in its period, drifted 0.12 to 0.18%.

The slow edge is now kept to the outputs that a block reads a reference edge later (the DAC controls, `ext_on`, `trim`, `band` and `p`). `gate`, `fast`, `sel` and `ref_lost` keep 10 ps edges, as in the phase response runs.
