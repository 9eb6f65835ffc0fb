# Bench runner

Every bench runs ngspice through `scripts/spice.tcl`. A deck runs in a folder of its own, made by `spice::folder`, whose `.spiceinit` sets one thread and loads the kit's BSIM-CMG library and any Verilog-A libraries the deck needs. Each run is bounded by the counts in its deck. It is stopped at twice the CPU seconds that it needs on a quiet machine, which the machine's load does not move, and at twenty times that in wall time, a guard against a run that hangs without working. Files that decks name by their file name alone, such as the compiled logic of a d_cosim instance, are registered once by `spice::input` and linked into every run folder, because ngspice lowercases the arguments of a d_cosim instance and a path with capitals would open nothing. Every finished run prints one line on stderr with its deck and CPU seconds, so that a long bench shows its progress.

## Runs and their failures

`spice::run` starts a deck and waits for it, and `spice::start` and `spice::finish` do the same in two steps. ngspice can exit 0 after an ASAP7 run aborts, so `spice::finish` searches the log for failure lines as well as checking the exit status. An input that the run could not open (a d_cosim library, a d_source table, an included file) is a failure line, and since such a run may hang, `spice::finish` stops it as soon as its log shows the line. A deck that pauses its transient with `stop when` passes `paused`, so that the pause lines of each met condition are not taken for a failure.

A failed run raises an error whose message names the folder, the deck and the first failing line in full, followed by the log's tail. Its error code is `SPICE`, a list of causes and a list of details, one of each for every failed run. A detail holds `dir`, `deck`, `line` and `cpu`. The log of a failed run is read once, in `spice::finish`, and a bench takes the cause and line from the error code.

| Cause | Failing line or status |
|---|---|
| `step` | `Timestep too small` |
| `operating_point` | `operating point could not be simulated` |
| `timeout` | the time-out's exit status 124, or the CPU limit's signal |
| `failed` | any other failure line or exit status |
| `error` | a Tcl error in a task of `spice::parallel` |

## Runs side by side

`spice::parallel commands ?jobs?` runs each command as a coroutine task and returns their results in order. Inside a task, `spice::start` waits for a free place and `spice::finish` for its run, so that at most `jobs` ngspice runs of the process go at once. A run started outside the tasks, such as a run left in the background, holds a place as well. Once the process has a run going, a task also waits while the process's runs and the ngspice runs of other processes together fill the machine's cores, so that the benches of a whole run share the cores at about one run a core. `spice::cores` gives the count, from `KUMEX_CORES` or the machine. A task can be a chain, such as a calibration followed by the runs at its code. A call inside a task runs with the limit of the outermost call. Failed tasks are raised together in the order of the tasks once every task has ended. `jobs` defaults to `spice::jobs [spice::cores]`, and `spice::jobs` reads `KUMEX_JOBS`.

`spice::pool decks ?jobs?` runs decks on `spice::parallel`, each a list of folder, deck and optionally the time-out and `paused`, and returns their logs.

## Retry

`spice::ladder what variable rungs script ?causes?` holds the one retry rule. The script writes and runs its decks at the rung held in the variable, such as a largest time step, a reference shape or an option set. When the script fails and every failed run in it stopped for one of the causes (`step` unless others are named), the whole script runs again at the next rung, so the decks of a pair always share one rung. Each retry is printed with its cause and failing line, and a script that stops at the last rung fails with every cause. The result is the script's result and the rung it ran at.

`spice::stepped decks limits` runs written decks as one group on a ladder of largest time steps. The first rung runs the decks as written, and each later rung runs copies named after its limit, such as `2p_bands.cir`, made by `spice::step_limit`. Decks that are not compared go each on its own ladder as tasks of `spice::parallel`.

| Bench | Rungs | Group |
|---|---|---|
| calibration (`trim::calibrate`) | 50, 20, 5 and 2 ps | one deck. A run with no operating point is repeated once from rest at the same rung, and the later rungs start from rest |
| tdc flash and extension | 5 and 2 ps | one deck |
| ring bands, steering, power and rejection | 3 and 2 ps | each deck alone |
| ring settling | 3 and 2 ps | the bypass, filtered and final decks together |
| drift | 3 and 2 ps | each deck alone |
| model bench oscillator sweep | 5, 3 and 2 ps | both halves together |
| jitter estimate band runs | 4, 3 and 2 ps | one deck |
| spine band search, sequence and mismatch seeds | 3 and 2 ps | each deck alone |
| switch probe, sequence and start | 3 and 2 ps | each deck alone |

## CPU seconds

`spice::cost_figures` prints a bench's last figures: `pool_runs`, the most runs it may have going, `bench_cpu_s`, the CPU seconds of the bench's process and every child it has reaped, and `bench_wall_s`, its wall time. `spice::finish` records every run with the CPU seconds of its process tree, taken from the process's account of its reaped children, whether the run failed or not. `spice::spent pattern` sums the records whose folder matches a glob pattern, so that a group's figure counts every attempt. ngspice's own "Total analysis time" is elapsed time, so no figure reads it as CPU.

## Mismatch

`spice::mismatch netlist copy ?options?` writes a copy of a netlist in which every FinFET carries a threshold offset `delvtrand` with sigma_vt scaled by the root of its fins times its length over 20 nm, and returns the count of devices. By default each instance draws by `agauss` from the deck's seed, which the deck sets ahead of `spice::unseeded_header`'s copy of the corner header. With `-seed` and `-sigma` the offsets are drawn in Tcl from the seed, the subcircuit and the device name, and every instance of a subcircuit shares them. `-cells` limits the offsets to the devices of the named subcircuits. A device line without `l`, `nfin` or `m`, or a copy with no device, is an error.
