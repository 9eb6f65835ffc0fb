# Closed loop and loop bench

The closed loop is the level `loop` in `spice/loop.sp`. It joins the reference buffer, PFD, steering, ring with its cap banks, integral DAC, ring buffer, divider, bias, TDC DAC, TDC, the calibration detector and the clock switch. The detector is `bbpd` with the 32 C replica and the unloaded `delay_unit` on `bias_tdc`, fed from the reference buffer's output. Every input of the logic that the analog blocks drive leaves `loop` as a port, and so does every control that the logic drives. The logic itself is the RTL in `rtl/`, run through d_cosim from the bench. `spice/kumex.sp` adds the four-level spine after the clock switch. It has the ports of `loop` with `clk_tile` and the spine supply `vdd_spine` in place of `clock_out`.

| Port | Direction | Meaning |
|---|---|---|
| `ref_in` | in | reference, ahead of the reference buffer |
| `gate` | in | PFD gate, low holds UP and DN off |
| `ext_on` | in | TDC extension on |
| `unary_n[30:0]`, `binary_n[4:0]` | in | integral DAC controls, active low |
| `code[7:0]`, `region[4:0]`, `lead` | out | TDC flash code, extension region and sign |
| `trim[6:0]` | in | calibration code of `tdc_dac` |
| `fast` | in | bypass of the vtail filter resistor |
| `band[4:0]` | in | coarse band |
| `p[2:0]` | in | divider program, N - 8 |
| `sel` | in | clock switch selection, high for the PLL |
| `rst_n` | in | clock switch reset, active low |
| `ref_lost` | in | clears the clock switch's reference enable without a reference edge |
| `ack` | out | PLL enable of the clock switch, the logic's `ack_pll` |
| `ack_ref` | out | reference enable of the clock switch |
| `early` | out | bbpd decision, high when the 32 C replica finished first |
| `ring_clock` | out | ring buffer output, which clocks the logic's loss detector |
| `clock_out` | out | clock switch output, to the spine |
| `ref` | out | buffered reference, the logic's clock |
| `fb` | out | divider output |
| `vdd`, `vss` | supply | |

A settle from preset codes takes about 300 ns, which on the whole transistor deck would cost well over the 30 minutes a corner that CI allows. The loop bench `benches/loop.tcl` therefore uses the two-run form. Both runs drive the reference through 200 ohm with 20 ps edges.

The bench runs at the N of the corner parameter `divide`, set by `signoff sim signoff/kumex.toml loop --at divide=8`, and at N = 15 (3.75 GHz) where no corner sets it, as in CI. An N outside 8 to 15 or not a whole number fails the bench. Everything that depends on N follows it: the fit's divider and window, the band, the lock code, the transistor divider's program bits, the oscillator's `divide` input and the ring period in which the ten-cycle runs are judged. `make lock-across-n` runs the bench at N = 8 and N = 15 at the three corners, each into its own folder under `build/lock-across-n/`, and writes the rows and figures of every run, failed runs included, to `build/lock-across-n/results.md`. It runs `LOCK_RUNS` benches at once (3 by default), each with `KUMEX_JOBS=1`, so that no more ngspice runs than `LOCK_RUNS` go at once. A number written to `build/lock-across-n/runs_at_once` takes the place of `LOCK_RUNS` from the next bench it starts. N = 15 runs without the parameter, as in CI.

## Current-controlled oscillator

The settling run replaces the ring's three inverters and cap banks, the ring buffer and the divider by the module `oscillator` in `model/oscillator.va`, built by OpenVAF. It sits at the ring's `rail` node. The ring's tail device, the steering and the integral DAC stay transistors and feed the rail as in the circuit, and the PFD drives the real steering gates.

The module draws the ring's fitted rail current at the rail voltage and band, and integrates the divided phase from the ring frequency that the fit gives for that current. With x = band - band_center, w = V(rail) - v_center and u = ln(I / i_center), the two equations are

    ln(I / i_rail)   = i_band x + i_band2 x^2 + r_voltage w + r_voltage2 w^2
    ln(f / f_center) = f_band x + f_band2 x^2 + f_band3 x^3
                       + (gamma + gamma_band x + gamma_band2 x^2) u + gamma_current u^2

Outside the fitted ranges of w and u each logarithm continues along its tangent, so the current stays positive and monotonic at any rail voltage and the operating point converges. The phase is held until `start`. The divided edge is drawn at the ring edge that makes it, with the time step bounded only near each predicted edge (40 steps over its 20 ps edge, so that the next stage's bridge sees it within half a picosecond).

| Port | Direction | Meaning |
|---|---|---|
| `rail` | inout | ring supply node, where the module draws the fitted current |
| `band` | in | band code 0 to 31 as a voltage in volts |
| `divide` | in | N, 8 to 15, as a voltage in volts, retimed by the deck on the fb edge |
| `fb` | out | divided edge at the ring edge, high for the first half of each divided cycle |
| `ring_clock` | out | clock at the ring frequency, only with `ring_clock_on = 1`, otherwise held low with no step bound |
| `vss` | inout | ground |

The wrapper `oscillator_behavioural` in `model/oscillator.sp` adds the divider's delay to the fb edge in the event domain, so that a steering pulse that ends on an fb edge cannot move that edge. The module's phase leads by the same delay, so the first fb edge still rises at `first_edge`. A deck that changes N drives `divide` from the program bits retimed on the fb edge, as the divider does.

| Parameter | Meaning |
|---|---|
| `i_rail`, `v_center`, `i_band`, `i_band2`, `r_voltage`, `r_voltage2`, `w_low`, `w_high` | rail current equation and the fitted range of w |
| `f_center`, `i_center`, `band_center`, `f_band`, `f_band2`, `f_band3`, `gamma`, `gamma_band`, `gamma_band2`, `gamma_current`, `u_low`, `u_high` | frequency equation and the fitted range of u |
| `delay` | divider delay from the ring edge to the fb edge |
| `first_edge`, `start` | start of the first fb edge, and the time until which the phase is held |
| `fdivided` | nominal divided frequency about which the excess phase is integrated, 250 MHz |
| `ring_clock_on` | 1 to draw `ring_clock` |

## Oscillator fit

`scripts/oscillator_fit.tcl` serves both this bench and the model bench. Its deck holds the ring with its cap banks, the ring buffer and the divider at the N that the bench sets (15 for the model bench), with the ring's own tail held off and an ideal current source at the rail. The current and the band bits step through the points of a sweep on one transient, one window a point after a 0.6 ns start, and each point is read over the whole clock cycles after its first 0.3 ns: the frequency from the first to the last clock edge, the rail voltage as the mean over the same cycles, and the divider delay from each fb edge to the clock edge before it. The points are split into two decks that run side by side. Both equations are fitted by least squares on the logarithms, with the band terms up to the order that the distinct bands fix, and the worst relative error of each is reported. `oscillator_fit::tail` writes the ring's tail device, read from the ring cell, as the subcircuit `ring_tail`.

The model bench reads each point over 2.4 ns. The loop bench reads it over 0.3 ns plus 4.5 ring periods at its target, which is 1.5 ns at N = 15 and 2.55 ns at N = 8, so that a slow band still gives several clock cycles a point.

The loop bench fits in two sweeps. A coarse sweep over bands 0, 4, 8, 12 and 16 at 2, 3 and 4 mA picks the band nearest N times 250 MHz at the tail and DAC current of mid code, taken at band 4. When that band lies beyond band 16, as at N = 8, a second coarse sweep over bands 16, 20, 24, 28 and 31 at the same currents picks it from bands 16 to 31, with the mid-code current taken at band 20. A fine sweep over that band and its two neighbours at 0.75 to 1.35 times that current gives the fit that every run uses. The tail, DAC and steering currents are operating points of their transistors (bias, TDC DAC, ring tail, integral DAC and steering) with the fitted oscillator at the rail. From them follow the lock code (codes 256, 512 and 768, then a step of 32 codes either side of the lock), the steering share and beta with UP or DN held at the lock code, and the DAC gain at the lock code.

## Behavioural blocks in each run

| Run | Behavioural | Transistors | Logic |
|---|---|---|---|
| Oscillator fit sweeps | current source at the rail | ring inverters and cap banks, ring buffer, divider | none |
| Operating points | oscillator module at the rail | bias, TDC DAC, ring tail, steering, integral DAC | DAC controls as sources |
| Settling runs | oscillator module at the rail (ring inverters and cap banks, ring buffer, divider) | reference buffer, PFD, steering, ring tail, integral DAC, bias, TDC DAC, TDC with flash line and delay units | d_cosim, with the lock detector in the case 32 codes off |
| Free-running, zero-error and ten-cycle runs | none | every block of `loop`, clock switch and calibration detector included | d_cosim |
| Calibration on the loop level | none | every block of `loop` | d_cosim, `trim_calibration` |
| Spine run | the switch output as recorded in the run without a step | the spine | none |
| Model bench's fit | as the model bench has it (the model reference) | as the model bench has it | none |
| Model runs | `kumex_behavioural` with the model bench's fit, in datapath mode | none | d_cosim, the integral datapath |

| File | Level | Contents |
|---|---|---|
| `model/oscillator.va` | `oscillator` | current-controlled oscillator |
| `model/oscillator.sp` | `oscillator_behavioural` | the module with the divider delay on fb |
| `model/pfd.sp` | `pfd_behavioural` | tri-state PFD in XSPICE gates with a 30 ps reset delay |
| `model/tdc.sp` | `tdc_behavioural` | flash line and extension in XSPICE, mid-tread |
| `spice/loop.sp` | `loop_settling` | the settling run's loop, with `rail` as a port for the oscillator |

The model runs are those of the model bench (the model reference), fitted by the same `model_fit::fit` in the bench itself and run by `model::prepare` in datapath mode, as the model bench's response runs are.

## Bench

| Step | Runs |
|---|---|
| Trim | `trim::calibrate`, the calibration as consecutive bbpd decisions on one transient |
| Model bench's fit | `model_fit::fit`, beside the calibration and before the first coarse sweep |
| Oscillator fit | two coarse sweep decks (four below band 16) and two fine sweep decks, ten operating points (eleven below band 16) |
| Lock code run | 11.5 ns of the whole transistor loop at the fitted lock code with the PFD gated. `f_center` is scaled to the transistor ring's frequency there, the lock code moves by the remaining error over the DAC gain, and the run places the fb edges of the lock code search |
| Settling runs | a short probe for the buffered reference edge, then two cases, each with the fb edge 100 ps late. One starts from the lock code and runs 60 reference cycles. The other starts 32 codes above it and runs until the logic's lock detector declares lock, within 150 cycles |
| Zero-error run | four reference cycles on transistors at the code of the lock code run, with the reference on the fb edge and the PFD working |
| Ten-cycle runs | ten reference cycles on transistors at the searched code, with the first reference edge 50 ps ahead of the fb edge (UP), 50 ps behind it (DN) and on it, side by side. The run without a step ends the lock code search or sends it to its next code |
| Spine run | the spine alone, driven by the switch output of the last run without a step |
| Calibration on the loop level | `trim_calibration` on the level `loop`, from two codes above the trim for six decisions, beside the chains of the ten-cycle group and the settling runs |
| Model runs | the model from the start of each settling case, after that case, and from its own lock code with the UP step, the DN step and without a step, beside the ten-cycle runs |

The logic's integral gain is an input, set per corner so that rho = beta^2 / 4.8 (zeta = 1.1) with the beta and DAC gain measured at the lock code. One flash step of error, Tref / 256, adds gain / 64 DAC codes, which move the divided edge by Tref times that share of the ring frequency in every later cycle, so rho = 4 gain dac_gain / f and gain = beta^2 f / (19.2 dac_gain), rounded.

At the start of every run with logic, the logic is reset and loads its state through a burst of five clock pulses on its own clock input, and the DAC controls hold the state's code from the operating point until the logic drives it. A settling case loads its preset code with zero fraction and residue. The settling runs record the sigma-delta output, the whole accumulator and the residue at every step. The ten-cycle runs load the searched lock code with its six fraction bits and a residue of zero, so that the sigma-delta dithers between the two codes around it as in lock once the logic has loaded its state over two reference edges. The lock code run and the zero-error run load the fitted code with no fraction and hold the logic loading throughout, so that the DAC holds that code and the integral path rests. The PFD's `gate` holds UP and DN off until just before the first reference edge.

## Lock code search

The ten-cycle runs start in lock at the transistor loop's own lock code, found in the same bench by a search with the PFD working at zero error. A ring that runs free with the PFD gated is not in lock at the same code, because at zero error the PFD still sends UP and DN pulses of its reset width, and their steering shares differ (beta 0.2125 with UP and 0.2310 with DN at tt). With the gated search the run without a step drifted by about 1.7 ps a cycle at tt and 1.5 ps at ss.

Each step of the search is a run whose first reference edge lands on an fb edge placed by a free-running run, with the PFD and steering live. Its drift a cycle is the change of the phase error e from edge to edge less the proportional correction, e(k+1) - (1 - beta) e(k), averaged over the cycles, with beta the mean of the UP and DN values of the fit. A positive drift is an fb period longer than the reference's, and the drift gives the ring's frequency at zero error, N / (4 ns + drift).

| Step | Run | Code | Cycles in the drift |
|---|---|---|---|
| 0 | zero-error run | the code of the lock code run, whose fb edges it follows exactly | the second to the fourth edge, after the PFD's first pulse |
| 1 | ten-cycle runs | the code for N times 250 MHz from step 0 and the fit's DAC gain, with its fraction | the third to the tenth edge of the run without a step, after the logic has loaded its state |
| 2 | ten-cycle runs again, when step 1 drifts by more than 1.5 ps a cycle | the code from the last two codes and their frequencies at zero error, or from the fit's DAC gain where they lie less than 4 codes apart | as step 1 |

The search ends at the first step whose drift is within 1.5 ps a cycle, and the bench fails when step 2 ends beyond it. Each step is printed with its code and drift. The bound lies above the 1 ps by which the largest time step alone moves the ring's period (4001.00, 4000.62 and 4000.10 ps at 5, 3 and 2 ps at tt and N = 15, one code).

At a code other than the lock code run's, the fb edges are placed by scaling the lock code run's edges from time zero, where the ring starts, by the frequency that the fit's DAC gain gives at the loaded code. Until the first reference edge the logic holds the DAC at the loaded code, the integer part of the code, so the ring runs there. The run without a step measures the remaining misplacement as its first phase error, and every correction is taken against that run. The ten cycles follow the first fb edge of the lock code run after 3 ns that ends a whole fb cycle (at least three quarters of 4 ns after the edge before it). The divider's first cycle after the ring starts can be short, 2.02 ns at ss and N = 8, and its edge would then fall in the window in which the slips are counted.

## Ten-cycle runs

The ten-cycle runs contain no source inside the loop. Up to the first reference edge the ring and divider follow the same trajectory in the three runs, because the PFD is gated, the DAC code is held and the supply is ideal. The reference of the UP run reaches the PFD 50 ps before the placed fb edge, that of the DN run 50 ps after it, and that of the run without a step on it. The first correction of each stepped run is the fb edge after the stepped reference edge less the same edge of the run without a step, and its ratio is taken against the fit's beta of the same direction. The response to each step is the phase error of the stepped run less that of the run without a step.

Every ten-cycle run and the run that places their fb edges share one largest time step and one reference shape, and the zero-error run runs at the same shape. When any run of the group stops with a time step too small, every run of the group is repeated at the next shape, in the order 5, 3 and 2 ps with the pulse reference, then 3 and 2 ps with raised-cosine reference edges of the same length. The runner's `spice::ladder` holds this rule, with the shapes of `loop::shapes` as its rungs, and the shapes used are printed as figures. The lock code run and the oscillator sweeps each take the same ladder alone, and the lock code run places the fb edges only at the shape it ran at. At a later shape a free-running run at the same code places them.

## Model against the settling runs and the ten-cycle runs

The model bench's model is compared with the settling runs over at least 60 reference cycles of each case. The bench calls the model bench's fit, `model_fit::fit`, itself, and runs the model in datapath mode at the bench's calibrated trim, band, N and integral gain. Each model run starts at the same offset from the model's own lock code in that band as its settling case from the bench's lock code, rounded to a whole code, with the first fb edge placed at the settling run's first phase error, and runs as many cycles as that case. Its oscillator's phase runs for the same time before the first fb edge as in the settling deck, because off the lock code the phase drifts from that start on. The logic loads its state over the first two reference edges, as in the settling runs. The difference between the model's phase error and the settling run's at each reference edge, the largest over the case as a share of the 100 ps step, is the figure `step_error_pct`, printed for the case from the lock code and the case 32 codes off.

The model's own first corrections to the 50 ps UP and DN steps come from three short model runs from its lock code, with the first fb edge 50 ps late, 50 ps early and on the reference edge. The model moves the fb edge where the ten-cycle runs move the reference, so each correction is the fb edge after the stepped one less the same edge of the run without a step and less the step. The figure `model_correction_error_pct` is the model's correction less the transistors', in percent of the transistors', for each direction. The model draws each fb edge from the oscillator's phase one fitted divider delay earlier, so that a steering pulse inside that delay moves the next fb edge and not the one it ends on, as on transistors (Kumex model, section Divider delay).

## Calibration on the loop level

The trim step calibrates the leaf cells in a deck of their own. The calibration case runs the logic's calibration on the level `loop` itself, as the chip joins them. `trim_calibration`, co-simulated, reads each decision of the detector inside `loop` from its port `early` and drives the ports `trim[6:0]`. The rest of the loop is held as the sequencer holds it while it calibrates: the PFD gated, band 16, the DAC at mid code, N = 15, the extension on, `fast` high and the tile on the reference. The ring therefore runs free and the TDC measures every cycle beside the replica on `bias_tdc`.

A calibration from code 64 takes up to 70 decisions of four reference periods, over an hour of CPU on this deck. The case therefore starts the logic two codes above the trim step's code, held on the trim pins through the operating point, and runs six decisions. Reset releases the logic at 1.1 ns and `start` is sampled on the reference edge after 2.1 ns. The trim code is read from the trim pins wherever every bit lies within a quarter of the supply of a rail, and each change must be one step. Every detector measurement after the code first reverses is judged, provided that its code held from the reference edge before its `even` edge until both units had ended. `calibration_c32_error_pct` is the replica's delay less the unloaded unit's against 4 ns, in percent, for each such measurement. The case fails when the code never reverses or no measurement qualifies. It takes the ladder of shapes of the ten-cycle runs alone.

## Settling runs and the run order

The two settling cases are not subtracted from each other, so each runs at its own shape, from 3 ps with the pulse reference through 2 ps and then the raised-cosine edges at 3 and 2 ps, and a case that stops is repeated alone at the next shape with a probe of that shape. In a settling deck the shape's step holds from 150 ps before each reference edge, rising or falling, to 300 ps after it, which covers the fb edge, the PFD pulse, the TDC's sample and clear and the DAC's switching. In between the step is at most 50 ps, where only the oscillator's phase and the slow bias nodes move. The Verilog-A instance `step_limit` (`spice/step_limit.va`) sets these bounds and has no electrical effect.

The case 32 codes off ends as the chip's relock does. The logic's own `lock_detector` runs beside the integral datapath in `settle_cosim` (`rtl/settle_cosim.sv`), on the same clock and flash code and cleared while the state loads, and the run stops half a period after the reference edge at which it declares lock, that is after 64 cycles with the flash code within 2 steps of zero. A case that reaches 150 cycles, the relock budget of 0.6 us, without lock fails the bench.

Every deck runs through the runner's pool (`spice::parallel`, described in the bench runner reference), which holds `spice::jobs [spice::cores]` runs at once, the machine's cores unless `KUMEX_JOBS` sets another count, and shares the cores with the other benches of a whole run. Each deck starts as soon as its inputs exist. The calibration runs beside the model bench's fit and then the first coarse sweep, which need no trim. The two follow each other because the oscillator library keeps its divider and window in its namespace and a sweep reads them again after its runs. The operating points of each fit step and the two halves of each sweep run side by side. Once the lock code run has matched the fit, five chains run as tasks of the pool: the ten-cycle group, the case 32 codes off, the case from the lock code, the model's corrections and the calibration on the loop level. Each settling case is followed by the model run from its start. The two cases share the probe of a shape, which the first to need it runs. In the ten-cycle group the zero-error run comes first, then the three ten-cycle runs side by side, and then the spine run. Each chain keeps its own ladder of shapes through `spice::ladder`. The bench prints the pool's size as `pool_runs` and its wall time as `bench_wall_s`.

Every CPU figure is a sum of the runner's records of finished runs (`spice::spent`), which take the CPU seconds of each run's process tree from the bench's account of its reaped children, failed attempts and probes included. The runner prints one line on stderr for each finished run with its CPU seconds, and the bench keeps the log of each failed attempt beside its repeat as `failed_N.log`.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| phase_error_ps | settling, each case | largest \|fb - ref\| at the PFD inputs over the last 16 reference cycles of the case |
| cycle_slips | settling, each case, and ten-cycle | fb edges less reference edges over each run. For the ten-cycle runs also the phase error at every edge in ring periods, rounded, and the largest of the three runs in magnitude |
| correction_ratio, correction_sign, first_correction_ps | ten-cycle, UP then DN | first correction as a share of beta of the same direction times the step, positive when it opposes the step, 1 when it opposes it by more than a tenth of that, and the correction itself |
| power_mw | ten-cycle with the UP step | supply power over the ten cycles, spine and logic excluded |
| ref_spur_dbc, ref_spur_floor_dbc | spine after the run without a step | reference spur at the tile, and the same fit at the four frequencies one and two cycles of the window either side of 250 MHz, the highest of them |
| step_error_pct | model and settling, the case from the lock code then the case 32 codes off | largest difference of the phase error at any reference edge of the case, as a share of the 100 ps step |
| model_correction_error_pct, model_correction_ps | model and ten-cycle, UP then DN | the model's first correction less the transistors', in percent of the transistors', and the model's correction |
| step_free_error_ps | ten-cycle without a step | largest \|fb - ref\| at any of its ten edges |
| calibration_c32_error_pct, calibration_start_code, calibration_end_code, calibration_step_ps, calibration_smooth_reference | calibration on the loop level | the 32 C replica against 4 ns at each judged measurement, the first and last trim codes, and the case's shape |
| transistor_lock_code, zero_error_first_drift_ps, zero_error_drift_ps, lock_code_searches | lock code search | the code with its fraction at which the ten-cycle runs start, the drift a cycle of the zero-error run and of the last run without a step, and the steps of ten-cycle runs |
| model_trim, model_lock_code, model_beta, model_beta_dn, model_dac_gain_khz | model bench's fit | the model's own trim, and its lock code, beta with UP and with DN and DAC gain at the bench's trim and band |
| settle_cycles, lock_declared_cycle | settling | reference cycles of each case, and the cycle at which the case 32 codes off declared lock |
| settle_step_ps, settle_smooth_reference, pair_step_ps, pair_smooth_reference | settling and ten-cycle | shape of each settling case and of the ten-cycle group |
| divide, band | fit | N of the run and the band the coarse sweeps picked |
| beta, beta_dn, dac_gain_khz, integral_gain | operating points | beta with UP and with DN held, DAC gain at the lock code, logic gain |
| oscillator_fit_error_pct | lock code run | fitted ring frequency at the lock code against the transistor ring's before the match, in percent |
| trim_cpu_s, fit_cpu_s, model_fit_cpu_s, settle_cpu_s (each case), settle_all_cpu_s, transistor_cpu_s, calibration_cpu_s, spine_cpu_s, model_cpu_s, runs_cpu_s | all | CPU seconds from the runner's records of the calibration, the fit with the lock code run, the model bench's fit, each settling case, every settling run with the probes, the free-running, zero-error and ten-cycle runs, the calibration on the loop level, the spine runs, the model runs, and every run of the bench, each with its failed attempts |
| after_fit_wall_s | all | wall time after the lock code run |
| pool_runs, bench_cpu_s, bench_wall_s | all | runs at once in the bench's pool, the CPU seconds of the bench's process and its reaped children, and its wall time |

The reference spur is measured at the tile. The spine of the top level, four levels of `spine_buffer` with their segments and branch loads as in `spice/spine.sp`, runs on its own supply in a deck of its own, driven by the switch output of the run without a step as recorded, at the ten-cycle runs' shape. In the ten-cycle decks the switch output carries the wire and the input of the spine's first buffer, 2.7 fF. The spine in a ten-cycle deck nearly doubled that deck's CPU, because its edges made the solver reject four times as many time points. The spur is read from the rising edges at the tile from the first reference edge on, over a whole number of reference periods. A parabola, which takes up the loop's remaining drift, and a sinusoid at 250 MHz are fitted together to the edge times, and the sideband of that phase modulation is 20 log10(pi f_clock dt) dBc for a peak deviation dt. The floor is the same fit on the same edges at the frequencies one and two cycles of the window either side of 250 MHz, which are orthogonal to it over the window, and the highest of the four is printed. A spur near its floor is not resolved by this method.

The settling runs leave `lock_transient.dat` and `offset_transient.dat` in the run folder, with the phase error, the DAC code and the accumulator at every reference edge. `make lock` runs the bench at `CORNER` (tt by default) and plots the first with `scripts/plot_lock.tcl` into `doc/plots/lock_transient.png`. `signoff sim` prints the bench's output only when the bench ends, so the target follows the bench's log while it runs and shows the runner's line for each finished run and the bench's own lines.

## Results

The figures below come from `KUMEX_JOBS=2 signoff sim signoff/kumex.toml loop --corner CORNER` at N = 15 on the schematic netlists, one corner at a time. The settling runs have the current-controlled oscillator at the rail, the ten-cycle runs are transistors alone, the spine run is the spine's transistors driven by the recorded switch output, and the model runs are the model bench's model with its own fit. Other work ran on the machine beside them.

| Figure | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| trim code, model bench's trim | 75, 75 | 39, 42 | 102, 104 |
| band, integral gain | 5, 16 | 4, 19 | 5, 14 |
| beta with UP, with DN | 0.2125, 0.2310 | 0.1938, 0.2049 | 0.2131, 0.2468 |
| phase_error_ps, from the lock code and 32 codes off | 8.482, 8.146 | 7.138, 8.837 | 10.65, 10.40 |
| lock_declared_cycle | 93 | 91 | 97 |
| cycle_slips, every run | 0 | 0 | 0 |
| zero-error drift at the fitted code, at the searched code (ps a cycle) | +1.451, +0.633 | +7.366, +0.008 | +4.639, +0.300 |
| fitted code, transistor_lock_code, lock_code_searches | 500, 502.5, 1 | 359, 377.2, 1 | 416, 422.9, 1 |
| step_free_error_ps | 2.532 | 4.966 | 1.091 |
| first correction with UP, correction_ratio | -11.47 ps, 1.079 | -11.58 ps, 1.195 | -10.05 ps, 0.943 |
| first correction with DN, correction_ratio | 13.09 ps, 1.133 | 9.529 ps, 0.930 | 14.11 ps, 1.143 |
| model's first correction with UP and DN | -13.48 ps, 11.46 ps | -12.89 ps, 10.17 ps | -13.64 ps, 12.22 ps |
| model_correction_error_pct, UP and DN | 17.54, 12.47 | 11.31, 6.77 | 35.73, 13.36 |
| model's lock code at the bench's band and trim | 532.3 | 249.0 | 384.0 |
| model's beta with UP, with DN, and its DAC gain | 0.2129, 0.2296, 533.9 kHz | 0.2027, 0.2040, 435.3 kHz | 0.2155, 0.2453, 609.5 kHz |
| step_error_pct, from the lock code and 32 codes off | 13.97, 18.23 | 13.91, 18.94 | 13.48, 24.80 |
| ref_spur_dbc, ref_spur_floor_dbc at the tile | -53.39, -58.23 | -40.70, -58.06 | -65.08, -62.81 |
| power_mw | 2.411 | 2.093 | 2.483 |
| ten-cycle group's shape | 5 ps, pulse | 5 ps, pulse | 3 ps, pulse |
| bench_cpu_s, bench_wall_s | 1064, 619 | 1163, 674 | 1482, 861 |

The rows `model_agreement` at ff and `model_correction` at every corner are not met. At ff the spur lies below the method's floor and is not resolved. At ss the run without a step rests 3 to 5 ps from zero, where the PFD's pulses each cycle are wider, and its spur is 17 dB above the floor.

The table gives the CPU seconds that the runner's records give for each new part of the bench, from the same runs. The ten cycles that the case from the lock code gained are a sixth of that case. The former bench's own model runs took 0.9 s at tt.

| Part | tt | ss | ff |
|---|---|---|---|
| DN run | 130.4 | 141.3 | 193.9 |
| zero-error run | 63.1 | 69.1 | 88.0 |
| spine run | 13.0 | 14.2 | 21.2 |
| model bench's fit | 56.5 | 58.5 | 87.7 |
| model runs | 6.2 | 6.3 | 6.6 |
| ten more cycles of the case from the lock code | 25.4 | 31.0 | 28.1 |
| sum | 294.6 | 320.4 | 425.5 |

The bench before this change took 808 CPU s and 523 s at tt on the same machine with `KUMEX_JOBS=2`, and was not run again at ss or ff.

## Results at N = 8 and N = 15

These runs predate the lock code search at zero error, the DN step, the spine run and the comparison with the model bench's model, and their `step_error_pct` compares the bench's former ten-cycle model. The study ran with a bound of 0.5 ps on the free-running fb period, which the bench has since raised to 1.5 ps. Only the runs that repeated the free-running run (ss at N = 8 and N = 15) would start at the first code with the bound now in the bench, and they were not run again. `make lock-across-n` was started with two benches at once and raised to three through `runs_at_once`, each bench with its decks one at a time. The N = 8 runs at ss and ff and the N = 15 run at ss ran under it. Its scheduler was stopped before it started the N = 15 run at ff, which could not have ended in the time left, and the N = 15 run at tt was started by hand with the same command. The N = 8 figures at tt come from the same bench run by `signoff sim ... --at divide=8` before the study, on the same bench code less the figure `step_free_error_ps` (read from its log) and the settled fb edge. The N = 8 run at ss was made before the settled fb edge was added. Figures are from transistors, with the current-controlled oscillator at the rail in the settling runs and the behavioural loop in the model runs.

| Figure | N = 8, tt | N = 8, ss | N = 8, ff |
|---|---|---|---|
| phase_error_ps, from the lock code and 32 codes off | 8.674, 8.782 | 9.796, 5.816 | 10.57, 10.12 |
| cycle_slips, settling cases and transistor runs | 0, 0, 0 | 0, 0, 1 | 0, 0, 0 |
| correction_ratio | 1.051 | 0.844 | 1.098 |
| power_mw | 2.370 | 2.114 | 2.494 |
| ref_spur_dbc | -58.78 | -52.02 | -79.11 |
| step_error_pct | 5.778 | 1.315 | 3.878 |
| lock_declared_cycle | 95 | 85 | 97 |
| band, beta, integral gain | 20, 0.2172, 16 | 18, 0.2013, 21 | 22, 0.2208, 15 |
| transistor_lock_code, free_running_drift_ps, lock_code_searches | 427.4, +0.35, 0 | 499.3, +0.07, 1 | 495.5, +0.35, 0 |
| step_free_error_ps | 3.6 | 3.527 | 2.091 |
| pair_step_ps | 5 | 5 | 3 |
| bench_cpu_s | 2272 | 3852 | 4720 |

The slip at ss and N = 8 came from the divider's short first cycle, whose fb edge fell in the judged window of the run with the step (described in the design notes). With the settled fb edge, the deck of the run with the step was written again by the bench's own deck writer from the same free-running run and run by hand, following the fb edge at 7.125 ns. It gave errors of 50.3 falling to 2.1 ps, no slip by either count, and a first correction of -8.10 ps (correction_ratio 0.804). The deck without the step, run the same way, stayed within 0.7 ps of the reference at every edge with no slip. The whole bench was not run again at ss and N = 8.

| Figure | N = 15, ss |
|---|---|
| phase_error_ps, from the lock code and 32 codes off | 6.294, 6.294 |
| cycle_slips, settling cases and transistor runs | 0, 0, 0 |
| correction_ratio | 1.035 |
| power_mw | 2.088 |
| ref_spur_dbc | -55.05 |
| step_error_pct | 8.089 |
| lock_declared_cycle | 90 |
| band, beta, integral gain | 4, 0.1938, 19 |
| transistor_lock_code, free_running_drift_ps, lock_code_searches | 374.5, +0.05, 1 |
| step_free_error_ps | 13.82 |
| pair_step_ps | 5 |
| bench_cpu_s | 3535 |

At ss and N = 15 the code from the fitted DAC gain left the free-running ring 1.07 ps a cycle fast, and one more free-running run found 374.5. The run without the step then moved from 0.1 to 13.8 ps over its ten edges although the free-running ring was within 0.05 ps a cycle of the reference, so in its first ten cycles the closed loop runs about 1.5 ps a cycle slower than the gated ring at the same code. The run stays within 14 ps of the reference, inside half a ring period (133 ps) at every edge.

The N = 15 run at tt did not end in the time. Its lock code run stopped at the operating point with the pulse reference at 5, 3 and 2 ps and ran with the raised-cosine reference at 3 ps (3.7523 GHz at code 511, lock code 506.7, 451.9 s of CPU with the stops). At code 506.67 the free-running fb period was 4001.00 ps at 5 ps, 4000.62 ps at 3 ps and 4000.10 ps at 2 ps, and at 5 and 3 ps the repeat at the next code stopped at its operating point, so the paired runs went on at 2 ps. There the run with the step stopped at 23.06 ns on a corner of the pulse reference, and the bench was stopped while it repeated the group with the raised-cosine reference at 3 ps. The N = 15 run at ff was not run. The N = 8 runs at ss and ff ran beside one or two other benches of the study and other work on the machine, so their CPU times carry that load.

