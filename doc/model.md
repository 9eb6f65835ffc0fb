# Behavioural model and model bench

The model is Kumex in ngspice with every analog block behavioural and the logic as the RTL itself, run through d_cosim in Icarus. It runs what a transistor deck cannot afford: the cold start, every change of N, reference loss and the loop's phase response at every N. Its parameters come from transistor runs that the model bench makes at the same corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every figure of the model belongs to the corner that produced it.

## Blocks

Each block is one subcircuit in `model/`. The top level `kumex_behavioural` in `model/kumex.sp` joins them and brings out the logic's ports under the names of `kumex_cosim`. Currents pass between blocks as voltages, one volt a microamp, so that the sums and products stay cheap.

| File | Level | Function |
|---|---|---|
| `model/tdc_dac.sp` | `tdc_dac_behavioural` | The tail's current at DAC code 0 against `trim`, through the vtail filter as an RC and the bypass as a switch closed by `fast` |
| `model/ring.sp` | `ring_behavioural` | The tail, the band code, the loop's current-controlled oscillator at the rail and the ring clock |
| `model/integral_dac.sp` | `integral_dac_behavioural` | The DAC code from the active-low unary and binary controls and the DAC current |
| `model/steering.sp` | `steering_behavioural` | The whole ring current, tail and DAC, moved by UP and DN into the rail |
| `model/divider.sp` | `divider_behavioural` | N from `p`, retimed on the rising fb edge |
| `model/bbpd.sp` | `bbpd_behavioural` | The 32 C replica against the next reference edge |
| `model/clock_switch.sp` | `clock_switch_behavioural` | The two enables of the glitch-free switch |
| `model/pfd.sp` | `pfd_behavioural` | Tri-state PFD with a 30 ps reset delay |
| `model/tdc.sp` | `tdc_behavioural` | Mid-tread flash line and extension |
| `model/oscillator.va` | `oscillator` | The ring at its rail: rail current against rail voltage and band, frequency against current and band, the divided edge and the ring frequency for the ring clock |

The reference is a pulse source whose corners the solver lands on. Its edges take 10 fs in the phase response runs, so that every threshold reads a reference edge to a fraction of a picosecond, and 10 ps in the runs of the whole logic. The solver restarts after every corner with a tenth of the gap to the next, so a 10 fs edge costs about twenty time steps, and those runs read edges to 5 ps anyway. In the same runs the TDC's outputs and the logic's codes (the DAC controls, `ext_on`, `trim`, `band` and `p`) take 200 ps edges, because they are read a reference edge later. The logic's `gate`, `fast`, `sel` and `ref_lost` keep 10 ps edges, because the PFD, the vtail bypass and the clock switch act on them at once. The reference buffer is the threshold at half the supply at the input of each block. A phase step switches to a second source, shifted by the step, while both are low, and a stop holds the reference low from the first rising edge after the stated time.

### Equations

With `t` the trim code and `c` the DAC code, the tail's current at code 0 and the ring current are

    I_unit(t) = unit_zero + unit_slope * t
    I_ring = V(vtail) * (1 + dac_ratio * c) * (1 + steer_up * UP - steer_dn * DN) * (1 + drift_rate * (time - drift_start))

where `V(vtail)` is `I_unit` through the RC of time constant `filter_seconds`, or of `bypass_seconds` while `fast` is high, and UP and DN are the PFD outputs as fractions of the supply. The drift term is zero before `drift_start` and zero unless a scenario asks for it. The oscillator draws `I_ring` at its rail and runs at the frequency that the loop's fit gives for that current and the band (the oscillator reference, Model). The divided edge goes straight to the PFD, the TDC and the logic.

The bbpd starts a ramp on every second rising reference edge, which reaches its threshold one replica delay later,

    D(t) = replica_zero + replica_charge / I_unit(t)

and clears it on the next. The decision is taken on the following rising edge, as `early` is high when the ramp had finished, and it is held from the falling reference edge after that for two periods, as `doc/tdc.md` gives it. The parameter `stuck` holds `early` at 0 or 1 for a calibration that cannot succeed.

The clock switch passes each enable through a two-flop synchroniser on falling edges once the other enable is clear. The PLL side is clocked by fb, where the circuit uses the ring, so the model's handover takes two fb periods where the circuit takes two ring periods. A low `rst_n` clears both enables, and `ref_lost` clears the reference enable, without a clock.

### Departures from the circuit

| Item | Model | Reason |
|---|---|---|
| Divider delay | fitted and printed, not applied | An event-domain delay on the steering path reaches its threshold as a ramp that the solver does not land on, which moved each pulse's width by up to a few picoseconds. Without it a pulse that starts before the fb edge also speeds up that edge, so the 50 ps response is slightly slower: 6.86 against 7.04 MHz at N = 15 and 7.32 against 7.39 MHz at N = 11 with the nominal parameters. |
| Steering | acts at once, for the exact pulse width | as above |
| Switch, PLL side | clocked by fb | the ring clock is an event-domain node that only the loss detector reads |
| Bypass time | measured when `tdc_dac` has `fast`, else 20 ns | a cell without the bypass leaves nothing to measure |
| Ring clock | an XSPICE `d_osc` at the ring frequency that the module gives, free in phase against fb | only the loss detector counts it, and one ring cycle is its resolution. Drawn by the module with a time step bound on each ring edge, it made a run five times as long. |

## Logic

Mode `kumex` runs the whole logic through `kumex_cosim` (`build/rtl/kumex_cosim.vvp`), wired to its packing as `doc/logic.md` gives it. The register port and `rst_n` come from a d_source table, so that they need no bridges. Only the outputs that a block reads are bridged to analog nodes (unary and binary controls, `ext_on`, `trim`, `band`, `p`, `gate`, `fast`, `sel` and `ref_lost`), because every bridge is evaluated at every time step. The rest stay digital and are recorded.

Mode `datapath` runs the integral path alone through `loop_cosim`, loaded with the lock code of the model at the chosen N and the gain of the parameters, with trim, band and N held by sources. The bandwidth runs use it, because the logic's integral path is the same RTL in both and the sequencer has no part in the response to a phase step in lock.

## Library

`scripts/model.tcl` builds, runs and reads the decks. A scenario is a list of events.

| Event | Meaning |
|---|---|
| `write TIME ADDRESS DATA` | register write, set up a quarter period before the rising reference edge after TIME and held for one period |
| `stop TIME` | no reference edge after TIME |
| `step TIME SECONDS` | every reference edge after TIME that much later |
| `stuck LEVEL` | `early` held at 0 or 1 |
| `drift TIME RATE` | ring current scaled by 1 + RATE (time - TIME), RATE per second |
| `reset TIME` | `rst_n` released at TIME, 1 ns when not given |

| Proc | Returns |
|---|---|
| `model::deck parameters events stop ?mode?` | the deck text |
| `model::prepare dir name parameters events stop ?mode?` | a run folder with the deck and its stimulus table |
| `model::run dir name parameters events stop ?mode?` | runs one deck and returns a dict of `folder`, `cpu` (the runner's CPU seconds of the run), `events` and, with `wave` set, `wave` |
| `model::read_vcd path` | every recorded signal as a list of time and level pairs |
| `model::level_at changes time`, `model::edges changes ?rise\|fall?`, `model::bus_value signals names` | a level, the edge times, a bus as time and integer pairs |
| `model::kumex_setup parameters`, `model::datapath_setup parameters trim N` | the timing of each mode's runs |
| `model::lock_point parameters trim N` | the band whose lock code lies nearest mid code, and that code |
| `model::loop_gains parameters trim band code` | beta, gamma, the DAC's relative current and frequency step a code |
| `model::change_order` | an order of N that makes each of the 56 changes once |
| `model::relock_times lock requests ?end?` | time from each request to lock |
| `model::flag_periods ref_edges flag period` | periods from the first missing edge to the loss flag |
| `model::drift_pct fb_edges program flag window` | largest ring frequency drift after the flag |
| `model::step_response`, `model::loop_response response period` | the normalised step response, and bandwidth and peaking from it |

`model::nominal_parameters dir` returns the nominal set below with everything a whole-logic run needs, a header of 0.7 V and 25 C written into `dir` included, for benches that run without a corner. The recorded signals are `ref`, `fb`, `lock`, `cal_fail`, `ref_lost`, `sel`, `gate`, `fast`, `ack_pll`, `ack_ref`, `early`, `p`, `band`, `trim`, `dac_code` and the low six bits of `reg_rdata`. The parameters are a dict of the fitted values below and the run settings (`header`, `osdi`, `vvp`, `edge_time`, `edge_steps`, `ring_clock_on`, `max_step`, `wave`).

### Nominal set at tt

`model::nominal` is a parameter set for tt without any simulation, for the logic bench. It is taken from the tt column of the datasheet and the block references: the tail carries 2.26 mA at code 0 and trim 67 and follows the tdc_dac sum of 187 - trim LSB, the DAC adds 0.46 mA over its 1023 codes, steering moves 11/50 of the current, the flash step and C unit are their calibrated values, the replica is 4 ns at trim 67 and the vtail filter is at 300 kHz. The ring reaches 3.75 GHz at band 5 and code 391 with a gamma of 0.79, and its bands span 1.42 to 5.49 GHz, about 4.4% a band. The datasheet gives no rail voltage, so the rail takes 0.45 V at that current and the module's default slope. The bypass time of 20 ns is an assumption. With it the model locks N = 15 at band 5 and code 390.9.

## Fit at the corner

| Quantity | Transistor run | Fit |
|---|---|---|
| Ring frequency and rail current against band and rail | the oscillator library's two current sweeps: bands 0, 8, 16 and 24 at 1.8, 2.6 and 3.4 mA, then five bands from two below the N = 15 band to two above the N = 8 band at 1.8 to 3.4 mA | the oscillator library's least squares |
| Divider delay | the same sweeps | mean clock-to-fb delay |
| Tail current against trim | the rail current at trims 56, 72 and 88, DAC code 0, operating points with the rail held at the fitted ring's rail voltage for 2.4 mA | line |
| DAC gain | the same at codes 0, 256, 512, 768 and 1023, trim 72 | slope of a parabola at the N = 15 lock code, over the tail current |
| Steering | the same at code 512 with UP and with DN held | relative change of the rail current |
| vtail filter | the tail and DAC current after a trim step from 56 to 88, ring_top held | time to 63.2% of the change |
| Replica, flash step and C unit | the reference buffer starting the 32 C replica, the unloaded unit, one C unit and the first and last flash taps together, at trims 56, 72 and 88 | lines against the inverse tail current, at the trim where the replica meets 4 ns |

The model's trim is the highest at which the fitted replica is shorter than the reference period. The logic's integral gain is set for the design point of the architecture (Loop), rho = beta^2 / 4.8, from the model's beta and frequency step a code at N = 15: one flash step adds gain / 64 codes, so rho = 4 gain times that step.

## Scenarios and figures

| Run | Scenario | Figure |
|---|---|---|
| Response | datapath mode at each N: 30 cycles from the lock code, then 130 cycles after a reference phase step, with no step, 3 ps and 50 ps, at a step limit of 0.2 ps near the fb edge | `bandwidth_mhz`, `peaking_db` for each N and step |
| Cold start | reset at N = 15, gain written at 0.2 us, the trim and the stored band and code of every N read through the registers from 23 us, reference stopped at 24 us in lock, run for 26.5 us | `coldstart_us`, time from the start of the run to the lasting lock, and the loss in lock at N = 15 |
| Relock | three runs, each from a warm start at N = 15 with the cold start's trim and table written back from 0.3 us, with one change of N every 1 us from 3.2 us, in the order of `model::change_order` (19, 19 and 20 requests, the second and third first changing from 15 to 8) | `restore_us`, time from the start of the run to the warm start's lasting lock, and `relock_us` for every request, from the reference edge that samples the write to lock |
| Reference loss | at the end of the relock runs: in lock 1 us after the change to 8, and 0.3 us after the request of a further change to 15 and to 8; in two more runs, 100 ns into the second band trial of the N = 8 and N = 15 searches of the cold start | `refloss_flag_periods`, `refloss_drift_pct` for each, and for the cold start's loss |
| Jitter | the jitter estimate's budget with the model's loop at N = 15, then the noise run, the datapath deck at N = 15 with seeded noise sized from the budget's input for 22 us | `jitter_ps` from the noise run, `budget_jitter_ps`, `budget_jitter_coarse_ps`, `oscillator_fom_dbc` |

The phase response is computed from a step. The output phase is each fb edge of the run with the step less the same edge of the run without it, plus the step, as a share of the step, from the first shifted reference edge on. The integral path rests anywhere in the flash's dead zone, so a response can settle off the step by up to half a flash step; it is divided by its final value, the mean of its last 32 samples, which must each lie within 10% of it. The closed-loop transfer is the transform of the difference of that response, H(f) = sum over n of (s[n] - s[n-1]) exp(-j 2 pi f n Tref). The bandwidth is the first frequency at which |H| falls below -3 dB, on a grid of 40 points a decade from 100 kHz to 125 MHz refined by bisection, and the peaking is the largest |H| over the grid in dB. Both steps are judged, so that the bang-bang gain of the flash near zero (design review R6) shows at 3 ps and the linear gain at 50 ps.

A relock is the rise of `lock` that starts the high level lasting to the next request, after `lock` has fallen at or after the request, so that a pulse of `lock` shorter than that does not count. The slot of 1 us is shorter than the specification's 2 us, so a request with no lasting lock before the next request stops the bench with an error that names it, rather than printing a figure. The cold start's time to lock is read the same way from the start of the run. The flag time is counted from the first missing reference edge, one period after the last. A run in which the flag never comes prints the periods from the first missing edge to the end of the run, which fails the row, and no drift. The drift is the largest change of the ring frequency, N over each fb period, over every fb period that starts at or after the flag and ends within 2 us of it, against the mean of the last four fb periods that end within half a period after the last reference edge. The fb period in which the flag falls is left out of both. It holds the time from the last fb edge to the flag, during which the PFD holds DN with no reference to clear it, and at tt it was 16.5% long at N = 15 and 21% long at N = 8.

A flag latches until reset, so each run ends in one loss and every loss case after lock has its own run from reset. The relock runs reach lock from a warm start, which skips the calibration and the band searches, and the two search runs need the cold start itself up to their loss. The ring clock runs in every run of the whole logic from reset, so each shows that no flag comes with the reference running: the cold start through calibration, band search and lock, and the relock runs through the warm start and every change of N. A flag raised before the reference stops fails the run's loss reading.

The runs go side by side through `spice::parallel`, as many at once as `spice::jobs` allows, which is the machine's cores unless `KUMEX_JOBS` sets fewer, and each run starts as soon as its inputs exist. In the fit the oscillator sweeps run beside the unit delays, and the currents and the vtail filter follow the sweeps. After the fit three chains share the places: the cold start with the relock and search runs that follow it, because their times come from its record, the jitter estimate with the noise run that follows it, and the phase response's 24 runs. The cold start's chain is the longest and takes a free place first.

The relock runs take the cold start's trim and table as software would. The cold start run reads them through the register port in lock, and each relock run writes them back after its reset with the restore bit, inside `BIAS`, so that it reaches lock at N = 15 in about 2.5 us in place of the cold start's 17.5 us (Kumex logic, section Warm start). The bench reads the table from the cold start's record in the same bench run, so the relock runs wait for the cold start, as they did before for its lock time. The two search runs still repeat the cold start up to their loss.

The environment variable `KUMEX_MODEL_SCOPE`, a list of `scenarios` and `jitter`, limits a study to the fit, the phase response and the parts named (an empty list runs the fit and the phase response alone). CI and `make model-study` do not set it and run the whole bench.

The bench prints the CPU seconds of each group of runs (`fit_cpu_s`, `response_cpu_s`, `coldstart_cpu_s`, `relock_cpu_s` for the three relock runs with their losses, `refloss_cpu_s` for the two search runs, `jitter_cpu_s` for the estimate and its noise run) and of all its runs (`runs_cpu_s`), each the sum of the runner's account of the runs in the group's folders, failed runs and retries included. Its last figures are the runner's `pool_runs`, the runs it may have going at once, `bench_cpu_s`, the CPU seconds of the bench's process and its reaped children, which adds the bench's Tcl and the jitter group's Python budget, noise writer and edge reader, and `bench_wall_s`, its wall time.

## Results

The tt and ff columns are `KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner CORNER` on this tree with the whole bench, on a machine shared with other runs, from a checkout whose path holds capitals. The ss column is the same bench with `KUMEX_JOBS=2` on an earlier tree, and it was not run again on this one. The fit is on the schematic netlists (transistors), everything after it on the model, and the jitter is an estimate from simulated sensitivities and device noise.

| Figure | tt 0.70 V 25 C | ss 0.665 V 125 C, earlier tree | ff 0.735 V -40 C |
|---|---|---|---|
| trim, tail current at code 0 | 75, 2204 uA | 41, 2082 uA | 104, 2177 uA |
| steering, UP and DN, of the rail current | +27.47%, -27.99% | +26.76%, -26.06% | +27.37%, -29.12% |
| DAC gain at the N = 15 lock code, of the tail current a code | 198.0 ppm | 157.2 ppm | 217.0 ppm |
| ring gamma, divider delay | 0.821, 39.5 ps | 0.826, 55.3 ps | 0.833, 28.8 ps |
| flash step, C unit | 15.74 ps, 130.0 ps | 16.51 ps, 139.0 ps | 15.44 ps, 127.9 ps |
| vtail filter time constant, bypass | 1.376 us, 24.3 ns | 0.902 us, 27.1 ns | 1.705 us, 24.6 ns |
| integral gain | 18 | 19 | 17 |
| beta over N | 0.221 to 0.229 | 0.203 to 0.216 | 0.230 to 0.240 |
| bandwidth, 3 ps step, over N | 6.71 to 11.81 MHz | 6.48 to 10.47 MHz | 10.21 to 12.43 MHz |
| bandwidth, 50 ps step, over N | 8.78 to 9.90 MHz | 7.70 to 8.27 MHz | 10.29 to 11.08 MHz |
| peaking, both steps, over N | at most 0.47 dB | at most 0.04 dB | at most 0.84 dB |
| cold start to lasting lock | 17.44 us | 17.70 us | 17.88 us |
| relock, all 58 requests | 0.296 to 0.320 us | 0.296 to 0.324 us | 0.296 to 0.324 us |
| loss flag, six cases | 0.66 to 1.30 periods | 0.75 to 1.13 periods | 0.68 to 1.25 periods |
| drift after the flag, six cases | 0.13 to 0.18% | 0.12 to 0.17% | 0.12 to 0.18% |
| jitter at N = 15 (estimate) | 2.19 ps | 2.16 ps | 3.12 ps |

The CPU seconds are the runner's account of each run's processes, from the same runs at tt and ff. The ff run came before the bench printed the runner's cost figures, so it gives the sum of its runs and its own wall time only. The earlier figures of this bench, the ss column's among them, were ngspice's analysis time, which is elapsed time.

| CPU seconds | tt | ff |
|---|---|---|
| fit | 85.6 | 107.3 |
| phase response, 24 runs | 149.8 | 183.9 |
| cold start with the loss in lock at N = 15 | 107.1 | 119.4 |
| relock, 3 runs with three losses | 496.7 | 504.1 |
| reference loss in the band search, 2 runs | 87.8 | 86.4 |
| jitter estimate | 153.4 | 209.7 |
| all runs (`runs_cpu_s`) | 1080.5 | 1210.8 |
| the bench's process and its children (`bench_cpu_s`) | 1147 | not printed |
| wall time with two runs at once (`bench_wall_s`) | 624 s | 692 s |

These tables come from runs before the relock runs took a warm start. With the warm start, `KUMEX_JOBS=4 signoff sim signoff/kumex.toml model --corner CORNER`, on a machine shared with other runs, gave these figures. At tt the same command before the change gave relock from 0.296 to 0.320 us, `relock_cpu_s` = 551.5, `bench_cpu_s` = 1337 and `bench_wall_s` = 449 s. The note Runs from reset repeated the cold start gives the comparison in full.

| Figure, with the warm start | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| warm start to lasting lock, each relock run (`restore_us`) | 2.446 us | 2.462 us | 2.446 us |
| relock, all 58 requests | 0.296 to 0.324 us | 0.296 to 0.324 us | 0.296 to 0.320 us |
| loss flag, six cases | 0.66 to 1.25 periods | 0.77 to 1.21 periods | 0.68 to 1.25 periods |
| drift after the flag, six cases | 0.13 to 0.19% | 0.11 to 0.17% | 0.12 to 0.18% |
| CPU, relock, 3 runs with three losses | 364.1 s | 349.3 s | 366.6 s |
| CPU, all runs (`runs_cpu_s`) | 1084.4 s | 1072.9 s | 1281.6 s |
| `bench_cpu_s` | 1160 | 1147 | 1364 |
| wall time with four runs at once (`bench_wall_s`) | 397 s | 376 s | 486 s |

At ff the run ended with the bandwidth row unmet at 12.43 MHz at N = 12, as in the table above.

The jitter rows of the tables above come from the budget alone, before the noise run. With the noise run, `KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner tt_0p70v_25c`, the whole bench on a machine shared with other runs, met every row of the bench at tt and gave these figures. The budget's and the noise run's figures are estimates from simulated sensitivities and device noise, and the noise run's figures at ss and ff are in the jitter estimate's reference, section Results, where ff fails the row.

| Figure, whole bench with the noise run | tt 0.70 V 25 C |
|---|---|
| `jitter_ps`, the noise run | 2.684 ps |
| `budget_jitter_ps`, `budget_jitter_coarse_ps` | 2.204 ps, 2.225 ps |
| `oscillator_fom_dbc` | -167.1 dBc/Hz |
| `jitter_cpu_s` | 326.6 |
| `runs_cpu_s`, `bench_cpu_s` | 881.3, 929 |
| wall time with two runs at once (`bench_wall_s`) | 497 s |

Its warm start, relock, loss flag and drift figures equal the tt column of the warm-start table to their printed digits, and its relock runs took 229.0 CPU seconds.

At ff the oscillator sweeps stop at a largest step of 5 ps and are repeated at 3 ps, and the fit's figure holds both rungs. The same command on the tree before the groups went side by side gave every figure of the tt column to its printed digits, with 1144.7 CPU seconds in its runs by the runner's account and 13.8 minutes from the start of `signoff sim` to its end, against 10.4 minutes here. An earlier run of this bench at tt, on a busier machine, gave 1195.1 CPU seconds in its runs, so the load moves the runner's account by about 10% as well.
