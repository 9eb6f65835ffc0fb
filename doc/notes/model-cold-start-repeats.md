# Runs from reset repeated the cold start

Each run of the whole logic starts from reset, and a reset ran the bias settling, the calibration and the eight band searches again before the first lock, about 17.5 us of model time. The model bench's three relock runs each repeated that cold start before their first change of N, and the logic bench's `backstop` and `neighbour_high` runs repeated it before their drift. A loss flag holds until reset, so the loss cases at the ends of the relock runs cannot share one run, and no run could start from another's result, because the logic had no way to take a stored band and code from outside. The cause is in the logic, not in the benches.

The logic now offers a warm start (Kumex logic, section Warm start). Software reads the trim and the stored band and code of every N through registers 6, 10, 11 and 12 after a cold start, and after a later reset writes them back and sets the restore bit in register 13 within `BIAS`. The sequencer then loads the trim with the vtail filter bypassed for the 250 cycles that follow a calibration, and locks at the requested N from the table as a change of N does. At the model's tt corner the warm start locks 2.45 us after reset.

The model bench's cold start run now reads the table through the register port at 23 us, in lock, and the three relock runs write it back and make their first change at 3.2 us. The cold start run and the two runs that stop the reference inside the band search keep their course. The logic bench's `backstop` run starts from a warm start with the table that the cold start at N = 8 stores at the nominal set, which a new `restore` case reads back through the registers and checks against the bench's copy. `neighbour_high` keeps its cold start (note The model stalled in lock after a warm start at N = 13).

Both benches ran with `KUMEX_JOBS=4` on a machine shared with other runs, before on the main branch and after on this change, from the commands below. The CPU seconds are the runner's account of each run's processes.

| Model bench at tt_0p70v_25c, model runs with the RTL | Before | After |
|---|---|---|
| cold start run | 117.6 s | 120.6 s, with the reads of the table |
| three relock runs | 181.4, 181.8 and 188.2 s | 120.6, 121.5 and 122.0 s |
| `relock_cpu_s` | 551.5 | 364.1 |
| `runs_cpu_s` | 1230.0 | 1084.4 |
| `bench_cpu_s` | 1337 | 1160 |
| `bench_wall_s` | 449 | 397 |

`KUMEX_JOBS=4 signoff sim signoff/kumex.toml model --corner tt_0p70v_25c --out build/sim/model_before` and the same with `model_after`. The before run took the main branch's bench with this change's logic, which runs a cold start exactly as before when the restore bit is never set. A second before run on a copy of the main branch with its own logic gave the same figures, every relock time among them, with `relock_cpu_s` = 571.4, `bench_cpu_s` = 1453 and `bench_wall_s` = 507, which shows how much the CPU seconds move with the load of the machine.

After the change the same command at ss_0p665v_125c and ff_0p735v_m40c gave `relock_cpu_s` = 349.3 and 366.6, `bench_cpu_s` = 1147 and 1364, and a warm start to lock of 2.462 and 2.446 us. Those corners were not run before the change.

The relock runs now simulate 24.7 to 26.0 us in place of 39.4 to 40.7 us. They saved 60 to 66 CPU seconds each, less than the cold start run's 118 s, because that run also holds 6.5 us of lock and loss after the cold start and because the loop in lock costs more CPU a microsecond than the band searches.

`relock_us` spanned 0.296 to 0.320 us before and 0.296 to 0.324 us after at tt. 54 of the 58 requests gave the same time, and four moved by one to four reference periods (0.320 to 0.324, 0.300 to 0.296, 0.312 to 0.316 and 0.312 to 0.296 us), because each change now starts from the code that the warm start stored for N = 15 rather than that of the cold start's relock. The model bench's table of results gives 0.296 to 0.324 us at ss and ff from earlier runs (Behavioural model and model bench, section Results). The loss figures at the ends of the relock runs moved by at most 0.08 periods (1.299 to 1.219 for the loss during the change to 8) and 0.013 percentage points of drift, and stayed inside 0.98 to 1.30 periods and 0.15 to 0.19%.

The logic bench ran `KUMEX_JOBS=4 signoff sim signoff/kumex.toml logic --out build/sim/logic_before` on the main branch and the same with `logic_after2` on this change. The bench now has the `restore` case in two more runs, so its CPU seconds grew while its wall time, which the longest run sets, fell. `backstop` is also the longest run of the fault check, which runs the whole bench with a fault in the logic.

| Logic bench, model runs with the RTL | Before | After |
|---|---|---|
| `backstop`, model time | 62.0 us from a cold start | 47.0 us from a warm start |
| `backstop_cpu_s` | 322.5 | 239.8 |
| `neighbour_high_cpu_s`, unchanged run | 181.1 | 170.4 |
| `restore_cpu_s`, cold start and read, then warm start | none | 117.0 |
| `cpu_s`, all runs | 788.3 | 820.0 |
| `bench_cpu_s` | 811 | 842 |
| `wall_s` | 419.9 | 306.5 |
| `failures`, `cases` | 0 of 13 | 0 of 14 |

With the fault `loss_limit_halving` patched into a copy of this change, the same logic bench gave `failures` = 2, from `loss_in_lock` and `loss_in_change` flagging 2.77 periods after the first missing edge, with `backstop` the longest run at 222.0 CPU seconds and a wall time of 277.7 s. The faulted bench was not run before the change.
