# Settling case 32 codes off misses 30 ps at ff

The loop bench's second settling case starts 32 codes above the fitted lock code with the fb edge 100 ps late, so that the integral path must carry the loop. Run for 75 cycles and judged over cycles 60 to 75, it ended at 30.22 ps at ff_0p735v_m40c against the 30 ps of `lock_every_corner`, with 18.02 ps at tt and 24.44 ps at ss (loop bench, settling runs with the oscillator and divider behavioural and every other block as transistors, 3 ps step at ff and tt, 5 ps at ss).

## Cause

Each suspect was read from the recorded accumulator of those runs.

| Suspect | Finding |
|---|---|
| Integral gain from the DAC gain measured at the corner | The gain is beta^2 f / (19.2 dac_gain), rounded: 12 at tt (519.6 kHz a code, beta 0.1791), 14 at ss (373.8 kHz, 0.1658) and 10 at ff (613.2 kHz, 0.1807, 10.40 before rounding). The integral gain in hertz a cycle is the same at every corner, as designed, but 32 codes are 16.6 MHz at tt, 12.0 MHz at ss and 19.6 MHz at ff, the largest step at ff. |
| Accumulator resolution | One flash step adds gain / 64 codes. The rounding from 10.40 to 10 at ff slows the slew by 4%, about 2 of its 51 cycles. |
| Sigma-delta | The DAC code follows the accumulator within one code at every recorded edge. Its first-order dither of one code moves the edge by 0.65 ps a cycle at ff. |
| Slew | The fb edge runs up to 107 ps early, where the flash saturates and the extension reads region 0, so the accumulator moves 4 gain / 64 codes a cycle, 0.625 at ff, as recorded from cycle 9 to 44. |
| Run length | The flash came within 2 steps of zero at cycle 53 at ff. The logic's lock detector needs 64 cycles there, so the chip would declare lock near cycle 117, and the judged cycles 60 to 75 lay before it. |

The design behaves as intended. The case was judged before the chip itself would call the loop locked, and at ff that window still held the end of the integral path's slew.

## Fix

The case 32 codes off now runs until the logic's own lock detector declares lock. The detector is the RTL of `lock_detector`, run beside the integral datapath in `settle_cosim` on the same clock and flash code and cleared while the state loads, and the run stops half a period after the reference edge that declares lock. The last 16 cycles are judged. The run is bounded at 150 cycles, the relock budget of 0.6 us, and a case that reaches the bound without lock fails the bench. The case from the lock code keeps its 50 cycles.

## Attempts

| Attempt | Run | tt | ss | ff |
|---|---|---|---|---|
| 75 cycles, cycles 60 to 75 judged | last whole run, and the loop bench alone at ff | 18.02 ps | 24.44 ps | 30.22 ps |
| 75 cycles with the step held fine only around the reference edges, cycles 60 to 75 judged | the ff and tt decks of those runs, rerun outside the bench | 18.50 ps, within 0.53 ps of the run above at every edge | not run | 30.61 ps, within 0.73 ps at every edge |
| until the lock detector declares lock, last 16 cycles judged | loop bench (`signoff sim`), settling step held fine around the reference edges | 7.14 ps, lock at cycle 107 | 5.60 ps, lock at cycle 101 | 8.18 ps, lock at cycle 115 |

In the same runs the case from the lock code gave 13.90 ps at tt, 14.33 ps at ss and 13.49 ps at ff over its cycles 35 to 50, and the transistor runs, which start from its settled state, gave the same figures as before the change, because that state was the same (at ff accumulator 36308 and residue 46).
