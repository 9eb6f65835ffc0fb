# Loop bench at N = 8 picks its band by extrapolation and starts the ten cycles off lock

The loop bench was run at N = 8 by changing its divide from 15 to 8. The settling run slipped 30 cycles. With the oscillator set to N = 8 and 2.0 GHz as well, the settling run locked (10.8 ps at tt, 7.4 ps at ss), but the ten-cycle transistor run, started from the settled code of the behavioural run, drifted by about 10 ps a cycle after the step (50, 25, 5, -12 and on to -70 ps at tt) and counted one slip at ss. Those runs were made before this change.

## Causes

The coarse sweep covered bands 0 to 16 only, while the band nearest 2.0 GHz lies beyond band 16 at every corner (band 20 at tt, 18 at ss and 22 at ff). The band was then chosen from the cubic band terms of the fit beyond the bands that fixed them. In the loop bench at N = 8 (oscillator sweeps on transistors) the sweep over bands 0 to 16 put 2.0 GHz nearest band 22 at tt, 19 at ss and 23 at ff, and a sweep over bands 16 to 31 put it at band 20, 18 and 22.

The behavioural ring is held to the transistor ring at one code, the fitted lock code, and the DAC gain of the fit carries it from there to the lock. The behavioural loop then settles where the behavioural ring locks, which is not the transistor ring's lock code. At tt and N = 8 the settled code was 430.25 against 427.4 on transistors, about 1.7 ps a cycle at 299.7 kHz a code. At ss and N = 8 the code from the fitted DAC gain alone left the transistor ring 0.88 ps a cycle fast. A larger error of the fit, as with the band chosen by extrapolation, gives a proportionally larger drift, and the proportional path alone holds a constant drift of d ps a cycle at about d / beta of phase error.

## Fix

The bench takes N from the corner parameter `divide` (`signoff sim ... --at divide=8`, 15 when unset). The oscillator sweeps run the divider at that N and read each point over 4.5 ring periods at the target, and a second coarse sweep over bands 16 to 31 runs when the first finds its nearest band beyond band 16. The ten-cycle runs start at the transistor ring's own lock code. A free-running transistor run at the code from the lock code run measures the fb period, and while it differs from 4 ns by more than a bound the run is repeated, up to twice, at the code found from the last two codes on transistors. The table below was made with a bound of 0.5 ps. At tt and N = 15 the largest time step alone moved the period by 0.9 ps at one code, and a repeat stopped at its operating point with the pulse reference, which sent every paired run to the next shape, so the bound is now 1.5 ps.

| Run (loop bench, transistors) | Code | fb period less 4 ns |
|---|---|---|
| ss, N = 8, code from the fitted DAC gain | 501.30 | -0.88 ps |
| ss, N = 8, code from the two transistor runs | 499.30 | +0.07 ps |
| tt, N = 8, code from the fitted DAC gain | 427.41 | +0.35 ps |
| ff, N = 8, code from the fitted DAC gain | 495.52 | +0.35 ps |

## Slip counted at ss from the divider's first cycle

In `make lock-across-n` at ss and N = 8 the ten-cycle run with the step counted one slip, although its phase error fell from 50.1 ps to 1.7 ps over the ten edges and the run without the step stayed within 3.5 ps. The free-running run had fb edges at 1.104, 3.123 and 7.125 ns, so the divider's first cycle after the ring started was 2.02 ns long. The ten cycles followed the first fb edge after 3 ns, at 3.123 ns, and the window in which the slips are counted opened half a period before the first reference edge, at 1.073 ns with the step, which took in the edge at 1.104 ns. Without the step the window opened at 1.123 ns, 19 ps after it. In the runs at N = 8 at tt and ff and at N = 15 at ss the fb edge before the one followed lay a whole period earlier.

The ten cycles now follow the first fb edge after 3 ns that ends a whole fb cycle, at 7.125 ns in that run. Both ten-cycle decks of that run, written again by the bench's deck writer to follow that edge and run by hand, gave no slip by either count. The run with the step fell from 50.3 to 2.1 ps with a correction ratio of 0.804, and the run without it stayed within 0.7 ps. The whole bench was not run again at ss and N = 8.
