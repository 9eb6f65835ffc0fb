# Behavioural model and model bench

The model is Kumex in ngspice with every analog block behavioural and the logic as the RTL itself, run through d_cosim in Icarus. It runs what a transistor deck cannot afford: the cold start, every change of N, reference loss and the loop's phase response at every N. Its parameters come from transistor runs that the model bench makes at the same corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every figure of the model belongs to the corner that produced it.

## Blocks

Each block is one subcircuit in `model/`. The top level `kumex_behavioural` in `model/kumex.sp` joins them and brings out the logic's ports under the names of `kumex_cosim`. Currents pass between blocks as voltages, one volt a microamp, so that the sums and products stay cheap.

| File | Level | Function |
|---|---|---|
| `model/tdc_dac.sp` | `tdc_dac_behavioural` | The tail's current at DAC code 0 against `trim`, through the vtail filter as an RC and the bypass as a switch closed by `fast` |
| `model/ring.sp` | `ring_behavioural` | The tail, the band code, the loop's current-controlled oscillator at the rail, the divider's delay and the ring clock |
| `model/integral_dac.sp` | `integral_dac_behavioural` | The DAC code from the active-low unary and binary controls and the DAC current |
| `model/steering.sp` | `steering_behavioural` | The whole ring current, tail and DAC, moved by UP and DN into the rail |
| `model/divider.sp` | `divider_behavioural` | N from `p`, retimed on the rising fb edge |
| `model/bbpd.sp` | `bbpd_behavioural` | The 32 C replica against the next reference edge |
| `model/clock_switch.sp` | `clock_switch_behavioural` | The two enables of the glitch-free switch |
| `model/pfd.sp` | `pfd_behavioural` | Tri-state PFD with a 30 ps reset delay |
| `model/tdc.sp` | `tdc_behavioural` | Mid-tread flash line and extension |
| `model/oscillator.va` | `oscillator` | The ring at its rail: rail current against rail voltage and band, frequency against current and band, its excess phase, the divided edge from the delayed phase and the ring frequency for the ring clock |

Reference edges take at least 1 ps. ngspice merges breakpoints closer than about 5e-5 of the largest time step, so an edge of 10 fs lost its corners and was read 33 ps late at six edges of one run (design review M1). The phase response runs take 1 ps edges, the default, and the runs of the whole logic take 10 ps. In the runs of the whole logic the TDC's outputs and the logic's codes (the DAC controls, `ext_on`, `trim`, `band` and `p`) take 200 ps edges, because they are read a reference edge later. The logic's `gate`, `fast`, `sel` and `ref_lost` keep 10 ps edges, because the PFD, the vtail bypass and the clock switch act on them at once. The reference buffer is the threshold at half the supply at the input of each block.

The reference is a piecewise linear source with both corners of every edge written out from its schedule. A phase step moves every edge from the first rising edge after the stated time, a modulation moves each edge of its cycles, and a stop ends the edges from the first rising edge after the stated time. A pulse source served before, but in a cold start at tt its corners were not always landed, and the solver stepped from the start of a 10 ps edge to 22 ps past its end, so the logic read that edge 28 ps late. The piecewise linear source costs about 5% more CPU in a run of the whole logic, where it holds some 26000 corners.

Every run folder holds the schedule of its reference edges in `reference.txt`, the middle of each rising and falling edge. When a run is read, each edge that the logic's record shows must lie between 1 ps before and half the edge time plus 2 ps after its scheduled time, because the logic's bridge fires at the first time point past half the supply and a picosecond later, and no other edge may appear. The phase response runs also hold the crossings of half the supply in their wave to within 0.1 ps of the schedule. A run whose reference leaves its schedule fails.

### Equations

With `t` the trim code and `c` the DAC code, the tail's current at code 0 and the ring current are

    I_unit(t) = unit_zero + unit_slope * t
    I_ring = V(vtail) * (1 + dac_ratio * c) * (1 + steer_up * UP - steer_dn * DN) * (1 + drift_rate * (time - drift_start))

where `V(vtail)` is `I_unit` through the RC of time constant `filter_seconds`, or of `bypass_seconds` while `fast` is high, and UP and DN are the PFD outputs as fractions of the supply. The drift term is zero before `drift_start` and zero unless a scenario asks for it. The oscillator draws `I_ring` at its rail and runs at the frequency that the loop's fit gives for that current and the band (the oscillator reference, Model). The divided edge goes straight to the PFD, the TDC and the logic.

### Divider delay

On the chip the fb edge leaves the divider a fixed delay after the ring edge that makes it, so a steering pulse inside that window moves only the next fb edge. The module integrates the ring's excess phase and gives it at its port `ring_phase`. `ring_behavioural` returns that phase to the port `fb_phase` through a lossless line of the fitted divider delay, matched at its far end, and the module draws the fb edge from the returned phase. The edge crosses half the supply where the delayed phase crosses a whole or half cycle, so its time does not depend on the ring's rate over the edge. The module's phase is offset by half an edge at the nominal rate, so the first fb edge still crosses half its 20 ps edge after `first_edge`. The deck writes `phase_input=1` and the delay into the oscillator's card. With `phase_input=0` the module draws the edge from its own phase and ignores `fb_phase`, as `oscillator_behavioural` does for the loop bench's decks with transistor cells, which add the delay in the event domain.

The line carries a smooth phase, so ngspice interpolates the delayed value between time points of the ring's history, and no event-domain crossing places the edge. The model test `model-divider-delay` holds the undisturbed ring's fb edges within 0.3 ps of their times, and shows that a current pulse inside the delay before an fb edge moves only the next edge. The module bounds its steps near each fb edge as before. Away from an edge it takes the ring's time to the phase at which the next edge begins, plus the delay. Once the ring has passed that phase it takes the remaining delayed phase at 1.3 times the larger of the present rate and the mean rate over the delay, because steering may have raised the rate of up to a delay before.

With the delay the phase response at tt lies on the loop in discrete time. `KUMEX_JOBS=3 KUMEX_MODEL_SCOPE=none signoff sim signoff/kumex.toml model --corner tt_0p70v_25c` gave a bandwidth of 10.57 to 10.86 MHz over N against 10.54 to 10.88 MHz in discrete time, where it gave 10.09 to 10.35 MHz without the delay, and a peaking of 1.377 to 1.465 dB against 1.354 to 1.434 dB. The response group took 201.0 CPU s against 203.3 s. The Results below come from the tree without the delay, and ss and ff were not run again.

The bbpd starts a ramp on every second rising reference edge, which reaches its threshold one replica delay later,

    D(t) = replica_zero + replica_charge / I_unit(t)

and clears it on the next. The decision is taken on the following rising edge, as `early` is high when the ramp had finished, and it is held from the falling reference edge after that for two periods, as `doc/tdc.md` gives it. The parameter `stuck` holds `early` at 0 or 1 for a calibration that cannot succeed.

The clock switch passes each enable through a two-flop synchroniser on falling edges once the other enable is clear. The PLL side is clocked by fb, where the circuit uses the ring, so the model's handover takes two fb periods where the circuit takes two ring periods. A low `rst_n` clears both enables, and `ref_lost` clears the reference enable, without a clock.

### Departures from the circuit

| Item | Model | Reason |
|---|---|---|
| Divider delay | a delay line on the ring's phase, the fitted mean clock-to-fb delay | An event-domain delay on the steering path, tried before, reached its threshold as a ramp that the solver does not land on, which moved each pulse's width by up to a few picoseconds. The line delays a smooth node, which the solver interpolates. |
| Steering | acts at once, for the exact pulse width, with the static shares | The ring's response to a pulse shorter than a ring cycle is not modelled (design note The model's first correction misses the transistors' by more than 10%). |
| Switch, PLL side | clocked by fb | the ring clock is an event-domain node that only the loss detector reads |
| Bypass time | measured when `tdc_dac` has `fast`, else 20 ns | a cell without the bypass leaves nothing to measure |
| Ring clock | an XSPICE `d_osc` at the ring frequency that the module gives, free in phase against fb | only the loss detector counts it, and one ring cycle is its resolution. Drawn by the module with a time step bound on each ring edge, it made a run five times as long. |

## Logic

Mode `kumex` runs the whole logic through `kumex_cosim` (`build/rtl/kumex_cosim.vvp`), wired to its packing as `doc/logic.md` gives it. The register port and `rst_n` come from a d_source table, so that they need no bridges. Only the outputs that a block reads are bridged to analog nodes (unary and binary controls, `ext_on`, `trim`, `band`, `p`, `gate`, `fast`, `sel` and `ref_lost`), because every bridge is evaluated at every time step. The rest stay digital and are recorded.

Mode `datapath` runs the integral path alone through `loop_cosim`, loaded with the lock code of the model at the chosen N and the gain of the parameters, with trim, band and N held by sources. The bandwidth runs use it, because the logic's integral path is the same RTL in both and the sequencer has no part in the phase response in lock.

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
| `modulate TIME FREQUENCY AMPLITUDE CYCLES` | from the first rising reference edge at or after TIME, CYCLES edges each moved by AMPLITUDE sin(2 pi FREQUENCY (t - t0)), t0 being that first edge |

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
| `model::reference_schedule start events until ?edge?`, `model::check_reference folder signals ?wave?`, `model::read_run folder` | the scheduled reference edges, their check against a run's record, and a run's record read with that check |
| `model::modulation_plan`, `model::modulation_events` | the segments of the phase modulation and their events |
| `model::lockin values frequency period`, `model::modulation_response` | the complex amplitude over whole modulation periods, and the transfer of each segment |
| `model::discrete_transfer beta rho latency frequency period`, `model::discrete_figures` | the loop in discrete time, and its -3 dB frequency and peaking |
| `model::crossing_3db frequencies gains` | the -3 dB frequency interpolated between measured points |
| `model::flash_codes signals ref_edges period` | the flash code of each cycle from the recorded thermometer |

`model::nominal_parameters dir` returns the nominal set below with everything a whole-logic run needs, a header of 0.7 V and 25 C written into `dir` included, for benches that run without a corner. The recorded signals are `ref`, `fb`, `lock`, `cal_fail`, `ref_lost`, `sel`, `gate`, `fast`, `ack_pll`, `ack_ref`, `early`, `p`, `band`, `trim`, `dac_code` and the low six bits of `reg_rdata`. The parameters are a dict of the fitted values below and the run settings (`header`, `osdi`, `vvp`, `edge_time`, `edge_steps`, `ring_clock_on`, `max_step`, `wave`).

### Nominal set at tt

`model::nominal` is a parameter set for tt without any simulation, for the logic bench. It is taken from the tt column of the datasheet and the block references: the tail carries 2.26 mA at code 0 and trim 67 and follows the tdc_dac sum of 187 - trim LSB, the DAC adds 0.46 mA over its 1023 codes, steering moves 11/50 of the current, the flash step and C unit are their calibrated values, the replica is 4 ns at trim 67 and the vtail filter is at 300 kHz. The ring reaches 3.75 GHz at band 5 and code 391 with a gamma of 0.79, and its bands span 1.42 to 5.49 GHz, about 4.4% a band. The datasheet gives no rail voltage, so the rail takes 0.45 V at that current and the module's default slope. The bypass time of 20 ns is an assumption. With it the model locks N = 15 at band 5 and code 390.9.

## Fit at the corner

| Quantity | Transistor run | Fit |
|---|---|---|
| Ring frequency and rail current against band and rail | the oscillator library's two current sweeps: bands 0, 8, 16 and 24 at 1.8, 2.6 and 3.4 mA, then five bands from two below the N = 15 band to two above the N = 8 band at 1.8 to 3.4 mA | the oscillator library's least squares |
| Divider delay | the same sweeps | mean clock-to-fb delay |
| Tail current against trim | the rail current at trims 56, 72 and 88, DAC code 0, operating points with the fitted ring at the rail, at the N = 15 band of trim 72 | line |
| DAC gain | the same at codes 0, 256, 512, 768 and 1023, at the model's trim and the N = 15 band of that trim | slope of a parabola at the N = 15 lock code, over the current at code 0 |
| Steering | the same at code 512 with UP and with DN held | relative change of the rail current |
| vtail filter | the tail and DAC current after a trim step from 56 to 88, ring_top held | time to 63.2% of the change |
| Replica, flash step and C unit | the reference buffer starting the 32 C replica, the unloaded unit, one C unit and the first and last flash taps together, at trims 56, 72 and 88 | lines against the inverse tail current, at the trim where the replica meets 4 ns |

The model's trim is the highest at which the fitted replica is shorter than the reference period. The DAC and steering cases run at that trim and its band (design review M4), in a second deck of operating points after the tail's three trims, because the trim comes from the tail's line and the unit delays. Before, they ran at trim 72, while the model ran at its own trim (41 at ss and 103 at ff in one earlier fit). The bench prints the band of that deck as `fit_band`. The logic's integral gain is set for the design point of the architecture (Loop), rho = beta^2 / 4.8, from the model's frequency step a code at N = 15 and the beta that the designed steering shares give there, 13 and 15 of the ring's 50 units for UP and DN: one flash step adds gain / 64 codes, so rho = 4 gain times that step. The fitted shares set the model's own steering but not the gain, because software that writes the gain cannot measure steering, and a gain that followed a slip in the cell would keep the loop's damping and hide the slip.

## Scenarios and figures

| Run | Scenario | Figure |
|---|---|---|
| Response | datapath mode at each N: 30 cycles from the lock code, then the reference's phase modulated at seven frequencies in turn, and the same run unmodulated, with 20 time steps over each 20 ps fb edge | `bandwidth_mhz`, `peaking_db` and beside them `discrete_bandwidth_mhz`, `discrete_peaking_db` for each N, `modulation_error_ps` and `modulation_zero_share` for each N and frequency |
| Cold start | reset at N = 15, gain written at 0.2 us, the trim and the stored band and code of every N read through the registers from 32 us, reference stopped at 33 us in lock, run for 35.5 us | `coldstart_us`, time from the start of the run to the lasting lock, and the loss in lock at N = 15 |
| Relock | three runs, each from a warm start at N = 15 with the cold start's trim and table written back from 0.3 us, with one change of N every 1 us from 3.2 us, in the order of `model::change_order` (19, 19 and 20 requests, the second and third first changing from 15 to 8) | `restore_us`, time from the start of the run to the warm start's lasting lock, and `relock_us` for every request, from the reference edge that samples the write to lock |
| Reference loss | at the end of the relock runs: in lock 1 us after the change to 8, and 0.3 us after the request of a further change to 15 and to 8; in two more runs, 100 ns into the second band trial of the N = 8 and N = 15 searches of the cold start | `refloss_flag_periods`, `refloss_drift_pct` for each, and for the cold start's loss |
| Jitter | the jitter estimate's budget with the model's loop at N = 15, then the noise run, the datapath deck at N = 15 with seeded noise sized from the budget's input for 22 us | `jitter_ps` from the noise run, `budget_jitter_ps`, `budget_jitter_coarse_ps`, `oscillator_fom_dbc` |

The phase response is measured with a sinusoidal phase modulation of the reference (design review M1 and Q2). Each response run holds seven segments in turn, each a settling part of at least 32 cycles and then a lock-in window of whole modulation periods, both whole half periods long, so that the reference's phase returns to its schedule at every joint. The sign of each segment's amplitude keeps the phase's slope from turning at a joint, which keeps the settling short. The unmodulated run has the same source with every amplitude 0, so that both runs share their corners and time steps.

| Frequency | Reference periods a modulation period | Periods in the window |
|---|---|---|
| 2.016 MHz | 124 | 1 |
| 2.5 MHz | 100 | 1 |
| 2.976 MHz | 84 | 1 |
| 6.25 MHz | 40 | 1 |
| 8.333 MHz | 30 | 2 |
| 12.5 MHz | 20 | 2 |
| 15.625 MHz | 16 | 3 |

The amplitude at each frequency is two flash steps of the fit divided by the error transfer of the loop in discrete time at that N, so that the error that the TDC sees is about two steps beyond the dead zone. Near the peak the TDC sees only about a third of the modulation, so the amplitude there is 80 to 90 ps, and 31 ps at 15.6 MHz. The loop in discrete time takes beta at the lock point of the N, rho = 4 gain times the frequency step a code there, and a latency of three cycles from measurement to the DAC, with z = exp(j 2 pi f Tref), C = beta + rho z^-3 / (1 - z^-1), the closed-loop transfer C / (z - 1 + C) and the error transfer (z - 1) / (z - 1 + C).

Each fb edge is paired with the nearest reference edge. In a window the lock-in amplitude of a sequence v[k] sampled once a period is 2 / n times the sum of v[k] exp(-j 2 pi f k Tref). The transfer is the lock-in amplitude of the fb edges of the modulated run less those of the unmodulated run, over that of the reference edges of the one less the other. The bench prints for each point the reference amplitude, the output of each run against the nominal edges, the gain and phase beside those of the loop in discrete time, the lock-in amplitude and the largest magnitude of the error that the TDC saw, and the share of cycles in the window whose flash code was 0. The flash code is read from the recorded thermometer half a period after each reference edge. `bandwidth_mhz` is the -3 dB frequency, interpolated in dB against the logarithm of frequency between the last point above and the first point below it, and a response whose points do not bracket -3 dB fails the bench. `peaking_db` is the largest gain of the points, and 0 when every point lies below 0 dB. Beside them the bench prints the exact figures of the loop in discrete time, and in its log the discrete-time bandwidth interpolated from the same points.

A relock is the rise of `lock` that starts the high level lasting to the next request, after `lock` has fallen at or after the request, so that a pulse of `lock` shorter than that does not count. The slot of 1 us is shorter than the specification's 2 us, so a request with no lasting lock before the next request stops the bench with an error that names it, rather than printing a figure. The cold start's time to lock is read the same way from the start of the run. The flag time is counted from the first missing reference edge, one period after the last. A run in which the flag never comes prints the periods from the first missing edge to the end of the run, which fails the row, and no drift. The drift is the largest change of the ring frequency, N over each fb period, over every fb period that starts at or after the flag and ends within 2 us of it, against the mean of the last four fb periods that end within half a period after the last reference edge. The fb period in which the flag falls is left out of both. It holds the time from the last fb edge to the flag, during which the PFD holds DN with no reference to clear it, and at tt it was 16.5% long at N = 15 and 21% long at N = 8.

A flag latches until reset, so each run ends in one loss and every loss case after lock has its own run from reset. The relock runs reach lock from a warm start, which skips the calibration and the band searches, and the two search runs need the cold start itself up to their loss. The ring clock runs in every run of the whole logic from reset, so each shows that no flag comes with the reference running: the cold start through calibration, band search and lock, and the relock runs through the warm start and every change of N. A flag raised before the reference stops fails the run's loss reading.

The runs go side by side through `spice::parallel`, as many at once as `spice::jobs` allows, which is the machine's cores unless `KUMEX_JOBS` sets fewer, and each run starts as soon as its inputs exist. In the fit the oscillator sweeps run beside the unit delays, and the vtail filter runs beside the two decks of currents that follow the sweeps. After the fit three chains share the places: the cold start with the relock and search runs that follow it, because their times come from its record, the jitter estimate with the noise run that follows it, and the phase response's 16 runs. The cold start's chain is the longest and takes a free place first.

The relock runs take the cold start's trim and table as software would. The cold start run reads them through the register port in lock, and each relock run writes them back after its reset with the restore bit, inside `BIAS`, so that it reaches lock at N = 15 in about 2.5 us in place of the cold start's 17.5 us (Kumex logic, section Warm start). The bench reads the table from the cold start's record in the same bench run, so the relock runs wait for the cold start, as they did before for its lock time. The two search runs still repeat the cold start up to their loss.

The environment variable `KUMEX_MODEL_SCOPE`, a list of `scenarios` and `jitter`, limits a study to the fit, the phase response and the parts named (an empty list runs the fit and the phase response alone). CI and `make model-study` do not set it and run the whole bench.

The bench prints the CPU seconds of each group of runs (`fit_cpu_s`, `response_cpu_s`, `coldstart_cpu_s`, `relock_cpu_s` for the three relock runs with their losses, `refloss_cpu_s` for the two search runs, `jitter_cpu_s` for the estimate and its noise run) and of all its runs (`runs_cpu_s`), each the sum of the runner's account of the runs in the group's folders, failed runs and retries included. Its last figures are the runner's `pool_runs`, the runs it may have going at once, `bench_cpu_s`, the CPU seconds of the bench's process and its reaped children, which adds the bench's Tcl and the jitter group's Python budget, noise writer and edge reader, and `bench_wall_s`, its wall time.

## Results

### Phase response

The tt column is the whole bench, `KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner tt_0p70v_25c`, and the ss and ff columns are the fit and the phase response alone, `KUMEX_MODEL_SCOPE=none KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner CORNER`, all on a machine shared with other runs, on the tree before the model took the divider delay and the vtail filter took its held-off p capacitor. Section Divider delay gives the phase response at tt with the delay. The whole run's figures on this tree are in the datasheet. The fit is on the schematic netlists (transistors) and the response on the model. The discrete-time figures come from the fitted beta, the rho of the integral gain and a latency of three cycles.

| Figure | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| model's trim, N = 15 band of the fit | 75, 5 | 42, 5 | 104, 5 |
| steering, UP and DN, of the rail current | +27.51%, -28.01% | +25.99%, -26.11% | +27.25%, -29.30% |
| DAC gain at the N = 15 lock code, of the tail current a code | 197.6 ppm | 142.0 ppm | 227.9 ppm |
| integral gain | 18 | 24 | 16 |
| beta over N | 0.221 to 0.229 | 0.201 to 0.213 | 0.231 to 0.240 |
| bandwidth over N (`bandwidth_mhz`) | 10.09 to 10.35 MHz | 9.26 to 9.75 MHz | 10.42 to 10.76 MHz |
| discrete time, over N (`discrete_bandwidth_mhz`) | 10.54 to 10.88 MHz | 9.71 to 10.20 MHz | 10.95 to 11.36 MHz |
| peaking over N (`peaking_db`) | 1.35 to 1.43 dB | 1.46 to 1.61 dB | 1.32 to 1.40 dB |
| discrete time, over N (`discrete_peaking_db`) | 1.35 to 1.42 dB | 1.49 to 1.62 dB | 1.31 to 1.37 dB |
| modulation at 2.0, 3.0 and 15.6 MHz over N | 153 to 159, 85 to 89, 31.3 to 31.5 ps | 142 to 152, 78 to 83, 31.2 to 31.5 ps | 156 to 164, 88 to 92, 30.9 to 31.1 ps |
| error that the TDC saw, lock-in amplitude (`modulation_error_ps`) | 30.7 to 31.6 ps | 31.0 to 32.0 ps | 30.1 to 31.0 ps |
| cycles with flash code 0 (`modulation_zero_share`) | 10 to 19% | 10 to 20% | 10 to 23% |
| reference edges off their schedule, wave and the logic's record | at most 0.005 ps and 1.50 ps | at most 0.005 ps and 1.50 ps | at most 0.005 ps and 1.41 ps |
| CPU, fit (`fit_cpu_s`) | 51.1 s | 77.8 s | 93.7 s |
| CPU, phase response, 16 runs (`response_cpu_s`) | 203.1 s | 216.7 s | 216.7 s |

The whole bench at tt met every row of the model on this tree. Its cold start locked at 17.51 us, the relock took 0.296 to 0.320 us over the 58 requests, the loss flag came after 0.71 to 1.31 periods with a drift of 0.12 to 0.19%, and the jitter estimate gave 2.19 ps. Its runs took 819.6 CPU s (`runs_cpu_s`): 51.1 in the fit, 203.1 in the phase response, 101.0 in the cold start, 275.9 in the relock runs, 70.1 in the two search losses and 118.4 in the jitter estimate, with `bench_cpu_s` = 881 and 477 s of wall time with two runs at once. Every run's reference held its schedule.

The measured bandwidth lies 0.4 to 0.5 MHz under the loop in discrete time at every corner and N, and the peaking within 0.05 dB of it. The points at 12.5 and 15.6 MHz lie 0.3 to 0.5 dB under the discrete-time gain. The error lies at about two flash steps at every point, and its largest magnitude in a window is within 2.5 ps of its lock-in amplitude. The unmodulated run's output at each frequency was at most 0.11 ps.

| Point at N = 15, tt | Modulation | Gain, phase | Discrete time | Error | Code 0 |
|---|---|---|---|---|---|
| 2.016 MHz | 152.5 ps | +1.15 dB, -7.8 deg | +1.15 dB, -8.1 deg | 31.1 ps | 16% |
| 2.5 MHz | 108.9 ps | +1.33 dB, -12.5 deg | +1.34 dB, -12.6 deg | 31.2 ps | 16% |
| 2.976 MHz | 85.1 ps | +1.38 dB, -17.4 deg | +1.40 dB, -17.3 deg | 31.4 ps | 14% |
| 6.25 MHz | 41.7 ps | -0.07 dB, -43.4 deg | -0.10 dB, -44.6 deg | 30.7 ps | 18% |
| 8.333 MHz | 36.3 ps | -1.69 dB, -55.6 deg | -1.55 dB, -55.5 deg | 31.4 ps | 13% |
| 12.5 MHz | 32.4 ps | -4.49 dB, -68.5 deg | -4.17 dB, -69.1 deg | 31.1 ps | 10% |
| 15.625 MHz | 31.3 ps | -6.22 dB, -74.3 deg | -5.75 dB, -75.6 deg | 30.9 ps | 15% |

The fb edge takes 20 time steps over its 20 ps in the response runs. At tt with 100 steps the response group took 408.5 CPU s, and against 20 steps the bandwidth at N = 8 and 12 moved by at most 0.07 MHz and the peaking by 0.03 dB. `KUMEX_MODEL_SCOPE=none KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner tt_0p70v_25c` gave these costs on the tree before the modulation and the fit at the model's trim, and with both.

| Cost at tt | Before | With the modulation |
|---|---|---|
| fit (`fit_cpu_s`) | 53.2 s | 61.0 s |
| phase response (`response_cpu_s`) | 130.2 s | 198.7 s |
| the bench's process and its children (`bench_cpu_s`) | 204 s | 299 s |
| wall time with two runs at once (`bench_wall_s`) | 118 s | 177 s |

The second deck of currents adds about 8 CPU s to the fit, the modulation about 70 CPU s to the response, and reading the waves about 20 s to the bench's own process, about 95 CPU s a corner in all.

### Steering fault

The fault `steering_share_fins` was applied to a scratch copy of this tree without its simulation results (`patch -p1 < tests/faults/steering_share_fins.patch`, then `make netlist`), and the fit and phase response ran there at ss with `KUMEX_MODEL_SCOPE=none KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner ss_0p665v_125c`. The clean column is the same command on this tree. It was not run at tt or ff. The gain follows the designed steering and the fitted DAC step, so the fault raises the gain a little and lowers beta to two thirds, and the loop peaks.

| Figure at ss | Clean | Under the fault |
|---|---|---|
| model's trim | 42 | 43 |
| steering, UP and DN | +25.99%, -26.11% | +16.79%, -17.90% |
| beta at N = 15, fitted | 0.201 | 0.133 |
| integral gain | 24 | 27 |
| bandwidth over N | 9.26 to 9.75 MHz | 7.19 to 7.52 MHz |
| peaking over N | 1.46 to 1.61 dB | 2.80 to 3.06 dB, every N failing the row |

With the integral gain set from the fitted beta, as before, the same fault gave a gain of 10, 6.26 to 6.58 MHz and at most 1.25 dB at ss, inside both rows (design note The steering fault hidden by an integral gain fitted to it).

### Earlier runs

The tables below come from earlier trees, which fitted the DAC and steering at trim 72 and measured the response from phase steps. Their tt and ff columns are `KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner CORNER` with the whole bench, on a machine shared with other runs, from a checkout whose path holds capitals. The ss column is the same bench with `KUMEX_JOBS=2` on a tree earlier still. The fit is on the schematic netlists (transistors), everything after it on the model, and the jitter is an estimate from simulated sensitivities and device noise.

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

At ff that run ended with the bandwidth row unmet at 12.43 MHz at N = 12, from the 3 ps step that the phase modulation replaced.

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
