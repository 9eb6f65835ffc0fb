# The logic bench ran its transients one after another

The logic bench ran four transients of the behavioural model in turn, and two of them carried the ring clock that the reference-loss detector counts. Every ring edge costs time steps, so the two ring-clock runs took 1266 of the bench's 1603 CPU seconds, and the longest, `operation`, took 770 s alone. In the last whole run of CI, on a loaded machine, the same four runs took 2508 CPU seconds one after another, about 42 minutes of wall time.

The runs now start side by side, each in its own folder, up to `spice::jobs` at once, and the cases are judged once every run has ended. The changes of N are spread over the two ring-clock runs, so that each holds one cold start and about 7 us after it. `operation` keeps the cold start at 15, the changes to 8 and back, the refused writes and the loss in lock, and `loss_in_change` takes the changes to 9 and back before its loss during a change. Every check of the earlier bench is still made, and every change still runs with the loss detector armed.

The oscillator took four time steps over each 20 ps edge of fb and of the ring clock, and now takes two. Two steps put the middle of an undisturbed edge on a time point and any edge within 10 ps of it, which the lock window of two flash steps and the 1% frequency check allow. The frequency drift judged after a loss in lock rose from 0.150% to 0.274% with it, against 1%.

The two `operation` runs below ran side by side at tt_0p70v_25c, so they shared the machine's load.

| `operation` | Edge steps | Model time | Accepted steps | CPU |
|---|---|---|---|---|
| Earlier bench, seven cases | 4 | 31.6 us | 3,190,769 | 452.1 s, 14.3 s a microsecond |
| This bench, five cases | 2 | 26.8 us | 1,906,324 | 289.2 s, 10.8 s a microsecond |

The whole bench, from `signoff sim signoff/kumex.toml logic --corner tt_0p70v_25c`, before and after, gave these CPU seconds. The after column adds the two neighbour cases, one on the backstop's cold start and one in a run of its own, and comes from a run with two runs at once.

| Run | Before | After |
|---|---|---|
| `failed_calibration` | 17 s | 13.0 s |
| `operation` | 770 s | 299.7 s |
| `loss_in_change` | 496 s | 275.2 s |
| `backstop` | 320 s, one case | 243.8 s, two cases |
| `neighbour_high` | | 121.1 s |
| All runs | 1603 s, 11 cases | 952.8 s, 13 cases |
| Wall time | about 27 minutes, one run at a time | 9.7 minutes, two runs at a time |

Other runs shared the machine in both, and the CPU seconds of one run move by up to a factor of 1.7 with that load (`operation` took 517.4 s in an earlier run of the same deck with more of the machine busy). With four runs at once the wall time is that of `operation` and the reset test, about 5 to 9 minutes over these loads.
