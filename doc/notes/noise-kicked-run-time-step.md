# The kicked ring run stopped on a time step too small at tt

In the whole run of `.ci/run` on commit 4ee366f, the jitter group's kicked ring transient (`jitter/isf/isf.cir`) at tt stopped at 24.5 ns with a time step too small at the node of the divider's program source `vp1`, and the model bench exited with 1. The same deck had run at tt before the vtail filter's capacitor became the held-off p device of 72000 units, and it ran at ss and ff in the same whole run. The cause is not traced.

The kicked run now goes through the runner's ladder, and a run that stops on a time step too small is repeated at half the largest step.

`KUMEX_JOBS=3 KUMEX_MODEL_SCOPE=jitter signoff sim signoff/kumex.toml model --corner tt_0p70v_25c` on commit 86e5312 stopped the same way at the full step and ran at half of it. The noise run gave 1.519 ps, the budget 2.127 ps (2.14 ps at half the sampling) and the ring's figure of merit -167.1 dBc/Hz, all estimates from simulated sensitivities and device noise. The jitter group took 519.4 CPU s against about 330 s at the full step. In that run the large kicks gave 1.361 of the small kicks' ISF, where the full-step runs at tt gave 1.03, which is not traced yet.
