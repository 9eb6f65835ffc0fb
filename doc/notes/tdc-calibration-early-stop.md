# Calibration deck stops at 50 ps in the replica's output transition

At tt and ff the first rung of the calibration deck, a 50 ps limit, stopped with "Timestep too small" within the first few nanoseconds, and the calibration then ran at 20 ps. At tt it stopped at 2.929 ns, in the first falling transition of the 32 c replica's output (0.42 V, its ramp at 0.319 V), after steps of 44, 38 and 27 ps. At ff it stopped at 6.32 ns, at the start of the replica's rising transition. There the output, pulled about 1 mV below ground by its falling input, had just crossed 0 V. In a copy of the deck with a 100 ps limit the steps before that point were 18 to 29 ps, chosen by the truncation error. From the last accepted time point no smaller step converged, down to 6e-23 s.

Every stop seen at tt and ff came in an output transition of the replica, or of the detector's inverter that it drives, at most two time points after a node that rested within about 1 mV of a rail crossed that rail. The output of the replica follows its slow ramp, so it moves through mid supply for up to a nanosecond. The stop is not a matter of the tolerances or of the logic. A deck with the trim pins held at 64 and no logic stopped in the same transition with gear, reltol 1e-3, vntol 1e-5, abstol 1e-12, itl4 100 and a 1 mΩ source. A deck of the bias, the DAC, the detector and the two delay units alone stopped there with KLU, with other pivot tolerances and with the gate current and GIDL models off, and without the detector it ran. Two inverters alone, the replica's output stage driving the detector's input from a ramp at ff, stopped the same way at limits of 50 and 100 ps and ran at 20 and 200 ps. Small changes move the failing time point. At ff, with a 100 ps limit and a bound from 2% of the supply, the deck stopped at 6.3 ns with a 10 ps bound and at 22 and 30 ns with 9 and 11 ps. A smaller step therefore makes a stop less likely rather than impossible, and the cause inside the model's evaluation is not known.

## Fix

`trim::calibrate` now climbs the rungs 50ps, 50ps_band, 20ps_band, 5ps and 2ps. A rung named _band bounds the step by `spice/transition_limit.va` to 10 ps while the replica's output, or the fresh replica's, lies between 0.5% and 99.5% of the supply, and to the rung's limit elsewhere. The band covers the middle of a transition, where the stop at tt came, but not the onset from about 1 mV beyond a rail, where the stops at ff came, so a run can still stop on the band's rung and go on to the next. The plain 50 ps rung still comes first, because at ss it runs and the band there costs points and accuracy. The band's rung stays at 50 ps, because at ss a 100 ps limit between the transitions moved the replica's delay 0.56 ps from the 5 ps run. The tran line keeps the limit in the form 50e-12. Written as 5e-11, which differs in the last bit, the same deck at ss took 190,178 iterations against 189,991 and gave a replica delay 0.030 ps longer, which is the scale of the differences between runs below.

## Runs

Each row below is one calibration deck on transistors, nominal devices, from start code 64 with the clear timed, as the tdc bench's nominal calibration writes it, run with `ngspice -b` in a copy of the run folder of `KUMEX_TDC_STUDY=nominal signoff sim signoff/kumex.toml tdc --corner CORNER`, with its tran line and step bound set to the run's. The present deck is the 20 ps rung at tt and ff and the 50 ps rung at ss. The new deck is the 50ps_band rung at tt and ff, and at ss the plain 50 ps rung, which is the present deck's. The 5 ps run has no bound and a 5 ps limit throughout. The present deck at tt is the 20 ps run of that study itself, and its CPU seconds are the runner's account. The other CPU seconds are user seconds of ngspice, all on a machine shared with other work, so iterations are the steadier measure. The new deck at tt, run twice, took 166 and 182 s for the same 180,223 iterations. The stopped 50 ps run costs a further 3 s at tt and ff in both decks.

Every run of a corner gave the same code, decisions and calibration time. At tt the code was 75 after 43 decisions and 690 ns, at ss 39 after 57 decisions and 914 ns, and at ff 102 after 70 decisions and 1122 ns.

| Corner | Deck | c32_error_pct | replica_clear_error_pct | Replica delay | Unloaded delay | Fresh delay | Points | Iterations | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | present | 0.8647 | 0.0146 | 3996.161 ps | 30.748 ps | 3995.576 ps | 62,868 | 195,481 | 173 s |
| tt | new | 0.8638 | 0.0147 | 3996.197 ps | 30.749 ps | 3995.610 ps | 54,837 | 180,223 | 166 s |
| tt | 5 ps | 0.8621 | 0.0150 | 3996.273 ps | 30.756 ps | 3995.675 ps | 165,267 | 396,648 | 386 s |
| ss | present and new | 0.0829 | 0.2678 | 4039.244 ps | 42.558 ps | 4049.956 ps | 52,487 | 189,991 | 183 s |
| ss | 5 ps | 0.0849 | 0.2708 | 4039.137 ps | 42.533 ps | 4049.969 ps | 211,096 | 498,696 | 461 s |
| ff | present | 1.4831 | 0.0139 | 3964.820 ps | 24.146 ps | 3964.264 ps | 106,130 | 343,662 | 302 s |
| ff | new | 1.4832 | 0.0145 | 3964.802 ps | 24.128 ps | 3964.223 ps | 86,057 | 303,827 | 262 s |
| ff | 5 ps | 1.4829 | 0.0148 | 3964.804 ps | 24.121 ps | 3964.211 ps | 270,492 | 666,277 | 607 s |

At tt the new deck's replica, unloaded and fresh delays lie 0.076, 0.007 and 0.065 ps from the 5 ps run, against 0.112, 0.008 and 0.099 ps for the present deck. At ff they lie 0.002, 0.007 and 0.012 ps from it, against 0.016, 0.025 and 0.053 ps. The new deck's c32_error_pct is 0.0017 from the 5 ps run at tt against 0.0026, and 0.0003 at ff against 0.0002, a difference of 0.004 ps. Its replica_clear_error_pct is 0.0003 from it at tt and ff, against 0.0004 and 0.0009. The new deck takes 8% fewer iterations than the present one at tt and 12% fewer at ff.

The band's rung at ss took 244,712 iterations and put the replica 0.19 ps from the 5 ps run, against 0.11 ps on the plain rung. With the band and a 100 ps limit between the transitions the replica's delay at ss was 4039.700 ps, 0.56 ps from the 5 ps run, while at tt the same bound gave 3996.221 ps and 171,395 iterations.

## Benches

The whole tdc bench at ss (`KUMEX_JOBS=3 signoff sim signoff/kumex.toml tdc --corner ss_0p665v_125c`, transistors) ran every calibration on the plain 50 ps rung, so its decks are those of the present ladder. The nominal calibration gave code 39, c32_error_nominal_pct 0.08286 and replica_clear_error_pct 0.2678, as in the table. The bench met 15 of its 16 rows. It missed flash_code_minus_0p4 at seed 5, which reads -1, as the sign-off's list of pending rows records. It took 1620 CPU seconds, 1022 of them in calibrations, and 735 s of wall time with three runs at once.

The whole tdc bench at ff (`KUMEX_JOBS=3 signoff sim signoff/kumex.toml tdc --corner ff_0p735v_m40c`, transistors) stopped the nominal calibration and every seed's on the plain 50 ps rung within 2 to 6 CPU seconds. The nominal calibration and seven seeds then ran on the 50ps_band rung. The nominal one gave code 102, c32_error_nominal_pct 1.483 and replica_clear_error_pct 0.01448 in 284 CPU seconds. Seed 1 stopped on the 50ps_band rung at 86 ns after 22.5 CPU seconds, in the same kind of onset. Its output had risen from 1.0 mV below ground to 3.65 mV, still below the band at 3.675 mV, and the seed ran on the 20ps_band rung. The bench met 15 of its 16 rows. It missed flash_code_plus_0p4 at seeds 1, 2, 3, 6 and 7, which read 1, as the sign-off's list of pending rows records. It took 1923 CPU seconds, 1239 of them in calibrations, and 912 s of wall time with three runs at once.

The ring bench at tt (`KUMEX_JOBS=3 signoff sim signoff/kumex.toml ring --corner tt_0p70v_25c`, transistors) stopped on the 50 ps rung after 2.4 CPU seconds and calibrated on the 50ps_band rung to code 75 in 43 decisions and 690 ns, in 160 CPU seconds and 180,677 iterations. The same deck at the present 20 ps rung, run by hand in a copy of its folder, gave code 75 in 43 decisions in 171 s and 195,046 iterations. The bench met all five of its rows and took 664 CPU seconds and 417 s of wall time.
