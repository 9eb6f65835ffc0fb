# The whole run's time

The project's budget for `.ci/run` is 45 minutes on 8 cores, and its aim 30. Every whole run below ran on a clean clone at a path that holds capital letters, with an empty HOME, on this machine with no other work, and each ended SIGNOFF OPEN with exit 0, with only rows of `signoff/pending` failing and both faults caught. The CPU minutes are the sum of `bench_cpu_s` over the spec check's bench corners.

| Run | Commit | Change from the run before | Whole run | Spec check | Fault check | Spec CPU |
|---|---|---|---|---|---|---|
| 1 | f608361 | runner pool, machine-wide gate, short switch bench, make targets for decks that feed no row | 48.9 min | 2554 s | 294 s | 307 min |
| 2 | not kept | the loop bench two runs beyond the cores (note on runs beyond the cores) | 56.6 min | | | |
| 3 | 63bef45 | warm start in the model and logic benches, calibration ladder with a step bound through the replica's transitions, extension run at reltol 2e-3 | 49.5 min | 2646 s | 231 s | 314 min |
| 4 | 8638ee6 | no bench starts a run beyond the cores, the loop bench's paired group first | 49.4 min | 2645 s | 238 s | 309 min |
| 5 | 1ad894d | the last free core kept for a bench with no run going | 39.4 min | 2083 s | 193 s | 252 min |
| 6 | 4ee366f | phase modulation, the noise run for jitter, the DN step and the model comparison in the loop bench, the vtail filter's capacitor and wait; SIGNOFF FAIL with three bench corners stopped early | 39.1 min | 1999 s | 259 s | 214 min, without the loop bench at ss and the dac bench at ff |
| 7 | df1228f | the kicked ring run's ladder, the lock code search of up to four steps, the calibration detector inside loop and the calibration on the loop level; SIGNOFF OPEN, the dac bench stopped at ff | 91.0 min | 4844 s | 484 s | 563 min, without the dac bench at ff |

Up to run 3 a bench with no run going could start one on a full machine, so the machine ran 8 to 10 ngspice processes on 8 cores for most of the spec check. Copies of one short ring deck cost 16.3 CPU s each with 8 processes on the machine and 20.6 s each with 13, so those runs paid for the extra processes in CPU. The warm start took about 60 CPU s from each of the model bench's three relock runs, and the calibration ladder took 8 to 12% of the iterations from the calibrations at tt and ff, but in run 3 the sum of CPU did not fall.

Run 4 held every bench to the cores, and the serial chains paid instead. The loop bench at ff, between its fine sweep and its lock code run, waited about 8 minutes with no run going while benches with runs going took every core that freed. `signoff` starts eight bench corners at once in the order of the rows, so the three loop bench corners start only when five earlier ones have ended, about 19 to 23 minutes into the spec check, and the loop bench at ff then ended last, alone on the machine for its last 7 to 10 minutes in runs 3 and 4.

Run 5 keeps the last free core for a bench with no run going. No more than 9 ngspice processes ran at once after the tests, the spec check's CPU fell to 252 minutes, and the loop bench at ff took 16.2 minutes and 19.9 CPU minutes against 22.4 and 31.3 in run 4. The tdc bench at ff, which starts first, is now the longest at 25.3 minutes.

Run 6 added the phase modulation, the jitter noise run, the loop bench's DN step, spine deck and model comparison, and the longer cold start after the filter wait. It stopped three bench corners early (the model bench at tt, the loop bench at ss, the dac bench at ff), so its time is a lower bound for the same tree.

Run 7 ran on a machine that was slower than in the runs before it. The ring, tdc and spine benches, which no change since run 6 touched, took 1.9 to 2.4 times their CPU of run 6 at every corner (the ring bench 13.9 CPU minutes at tt against 5.8). The loop bench corners started 28 to 36 minutes into the run and took 54 to 84 CPU minutes each. At ss the lock code search took four steps (codes 344, 357.6, 371.4 and 364.0), each three ten-cycle runs. The calibration on the loop level, one run of 110 ns on the whole transistor loop, took 10.7, 10.0 and 16.1 CPU minutes at tt, ss and ff, where it ran at 3 ps after a stop at 5 ps. At tt the machine gave the bench about one run at a time, so its wall time (49.1 minutes) came close to the sum of its runs, and the calibration case ran last. Starting that case beside the oscillator fit rather than after it would only help a machine with free cores.

