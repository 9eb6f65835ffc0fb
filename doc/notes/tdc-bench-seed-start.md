# TDC bench walked every seed from 64 and ran a flash deck that no row read

Every mismatch seed of the TDC bench calibrated from 64, the product's reset code, and so walked from 64 to its own code before the 16 reversals that end a calibration. At ss the seeds end at codes 21 to 51 and at ff at 87 to 110, so up to 43 of a seed's decisions were the walk. The bench also ran the flash deck on the nominal devices, whose figures (`flash_error_nominal_steps`, `zero_code_nominal`, `code_plus_0p4_nominal`, `code_minus_0p4_nominal`) no row of the configuration or of the locked limits reads. The rows `tdc_flash`, `flash_zero_code` and the two 0.4-step rows read the seeds' figures only.

## Fix

`trim_calibration` has a parameter `START_CODE`, which reset loads into the trim. It is 64 in the product, in `trim_cosim` and in `trim::calibrate` unless another code is given, and the deck of a calibration from 64 is the same text as before. The bench now runs the nominal calibration first, from 64 as the chip does, and then each seed's calibration from the nominal code and its flash run, side by side with the extension run. Each seed prints its start code and its number of decisions. The nominal flash run moved to `make tdc-nominal`, which writes its figures and any failure to `build/tdc-nominal/results.md`. The nominal calibration stays in the bench, since it feeds `replica_clear`, and so does the extension run, which feeds the extension rows. No other deck group of the bench feeds no row.

## Runs

Each run is `signoff sim signoff/kumex.toml tdc` at one corner with `KUMEX_JOBS=2` (transistors), one corner at a time, on a machine that other benches shared at a load of about 6 to 7 on 8 cores. Before is the bench as it was, run at tt and ff. The CPU seconds are from the runner's process accounting. The ss column before holds the analysis times of the earlier run in the TDC block reference, which was made before the runner's accounting, and is given for scale only.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| calibration_cpu_s | 1130 | 1124 | 1517 | 913 | 2024 | 1078 |
| flash_cpu_s | 526 | 463 | 596 | 348 | 600 | 447 |
| extension_cpu_s | 157 | 145 | 125 | 108 | 186 | 166 |
| tdc_cpu_s | 1813 | 1731 | 2238 | 1369 | 2810 | 1691 |
| wall time, s | 973 | 1037 | | 811 | 1485 | 999 |

At tt the nominal code is 75, 11 above the reset code, and the seeds end at 57 to 85, so a walk from 75 is no shorter on the whole than one from 64. Seeds 4 and 5 took more decisions from 75 than from 64. The calibrations at tt cost what they did, and the whole bench at tt costs 95% of what it did. At ff, from code 102, the calibrations cost 53% and the bench 60% of what they did, and at ss the bench costs about 61% of the earlier figure. Most of a calibration is now its 16 reversals, which take 16 to 40 decisions at every corner, and they are the logic's.

The nominal calibration from 64 gave the same code, time, `c32_error_nominal_pct` and `replica_clear_error_pct` to every printed digit at tt (75, 690 ns, 0.8647 and 0.01462) and at ff (102, 1122 ns, 1.483 and 0.0139), as the unchanged deck should. `make tdc-nominal TDC_NOMINAL_CORNERS=tt_0p70v_25c` gave the nominal flash error of the bench before, 0.0127 steps, with codes 0, 0 and 0. The extension figures are the same at tt and ff.

## Figures that moved

A seed's calibration from the nominal code can end one code away from where it ended from 64, and at ff seed 7 ended two codes away.

| Corner | Seed | Code from 64 | Code from the nominal code | flash_error_steps from 64 | from the nominal code | c32_error_pct from 64 | from the nominal code |
|---|---|---|---|---|---|---|---|
| tt | 2 | 74 | 73 | 0.2783 | 0.2778 | 0.4729 | 0.1896 |
| ff | 2 | 101 | 100 | 0.04298 | 0.03894 | 0.8114 | 0.05418 |
| ff | 3 | 96 | 95 | 0.8087 | 0.8092 | 0.8441 | 0.1772 |
| ff | 4 | 87 | 86 | 0.4303 | 0.4287 | 0.2011 | 0.5337 |
| ff | 7 | 94 | 96 | 0.5417 | 0.5398 | 0.06732 | 0.4495 |

At ss seed 2 reached 43 against 42 in the earlier run. The flash codes of these seeds did not change. A flash run at a held code does not depend on the calibration, so every seed whose code did not change has the same flash figures to every printed digit at tt and ff.

`c32_error_pct` moved at most seeds, by up to 0.83 points at tt (seed 7, 0.05478 to 0.8856 at code 68). The replica is timed on the first even edge after `done`, 14 ns after it, within the 25 ns in which `bias_tdc` settles after a step, so the figure depends on the last steps of the swing and with them on where the walk began. At ff seeds 1 and 8 ended at the same codes as from 64 and gave the same figure within 0.001 point, while seeds 5 and 6, also at their earlier codes, moved by 0.28 and 0.13 points. The `tdc_range` row holds every seed at every corner run. Its worst seed went from 0.4729 % (seed 2) to 0.8856 % (seed 7) at tt and from 0.8441 % (seed 3) to 0.5398 % (seed 5) at ff, and the worst of `tdc_flash` from 0.8087 to 0.8092 steps at ff (seed 3). The verdicts of every row at tt and ff are as before, and the two 0.4-step rows miss at the same seeds.

## Cuts not taken

The flash decks stay at reltol 1e-4. The nine flash decks of the tt run before were run again at reltol 1e-3 at the same codes. Every code stayed, but the flash error moved by 0.001 to 0.0063 step (seed 6, 0.04611 to 0.05241), more than its printed precision of four digits, for half the CPU (273 s against 526 s).

The calibration's ladder of step limits stays at 50, 20, 5 and 2 ps. At ss every calibration ran through at 50 ps, and at tt some did (seeds 1, 4 and 5 after, seed 6 before), so a start at 20 ps would move their figures, while the runs that stopped at 50 ps cost 1 to 7 s each (22 s at ff for all nine).

The decks already save only the vectors that they stop on, measure or write.
