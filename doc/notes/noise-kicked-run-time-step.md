# The kicked ring run stopped on a time step too small at tt

In the whole run of `.ci/run` on commit 4ee366f, the jitter group's kicked ring transient (`jitter/isf/isf.cir`) at tt stopped at 24.5 ns with a time step too small at the node of the divider's program source `vp1`, and the model bench exited with 1. The same deck had run at tt before the vtail filter's capacitor became the held-off p device of 72000 units, and it ran at ss and ff in the same whole run. The cause is not traced.

The kicked run now goes through the runner's ladder, and a run that stops on a time step too small is repeated at half the largest step.
