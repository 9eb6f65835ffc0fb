# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the loop's random jitter is estimated in two steps at the corner. The first is a budget by source, built from the impulse sensitivity function (ISF) of the ring, measured with small charge kicks in one transient of the transistor ring, and from the noise currents of the devices at the cycle's bias points, from `.noise` with the nodes held. A short script combines them through the loop's linear discrete-time transfer functions. The second is a noise run, in which the model's loop carries noise of the same spectra, sized from the same `.noise` results, through the behavioural TDC and the integral datapath of the RTL. The row `jitter` reads the noise run, because in lock the flash reads zero inside its dead zone and the integral path rests, which the linear budget cannot show. Every figure in this document is an estimate from simulated sensitivities and device noise, and none is the jitter of a noiseless run.

## Method

### Ring sensitivity

One transient holds the ring at the corner as the chip runs it: bias and `tdc_dac` at the trim found by the calibration, the ring with its cap banks at the band and DAC code nearest N fref, steering idle, the integral DAC, the ring buffer and the divider at N as the buffer's load. The reference reaches the reference buffer through 200 ohm with 20 ps edges, and the PFD runs on the reference and the divider's fb, with a second steering cell as its load. The time step is at most a two-hundredth of the ring period.

The ring settles from its operating point within 1.3 ns. From 2.5 ring periods later, 60 triangular charge kicks of 2 ps are injected, one every 3 ring periods plus its stated fraction of the cycle, node by node in the order of the table.

| Node | Kicks | Charge |
|---|---|---|
| stage1 | 16, at phases k/16 | 2 fC |
| stage1 | 4, at phases k/4 | 4 fC, for linearity |
| stage2, out | 16 each, at phases k/16 | 2 fC |
| rail | 8, at phases k/8 | 2 fC |

The period for the kick times comes from the band search's run, and the phases are fractions of it from an unknown start. Each kick's real phase is read after the run from the last rising crossing of `out` at half its swing. Every crossing of the three stage nodes, rising and falling, that lies more than one period after a kick and before the next one is used. Across each kick, the crossings on both sides are fitted with one local period and an offset for each node and direction, and the kick's delay Δt is the mean change of offset. The ISF of the node at that phase is h = Δt / Δq in s/C, negative where a kick of positive charge advances the edges. The local period follows the slow drift of the free-running ring as vtail settles (see the note on the period drift). The delay of the large kick that falls where the small kicks' ISF is largest, over that ISF times its charge, is printed as `isf_linearity`.

### Device noise

At 24 equal phases of a clean cycle before the first kick, the voltages of stage1, stage2, out and the rail are read from the same run. A second deck holds these four nodes at each phase in turn, with bias, `tdc_dac`, tail, integral DAC and idle steering free, and runs `.noise` (sparse solver) from 1 kHz to 4 GHz four times, once with each held node's current as the output through a unit transresistance. Each device's contribution gives its noise current into that node. The ring's inverters and bank switches are read at their stage node. The tail, DAC units, steering, `tdc_dac` (the filter resistor, the filter capacitor and the bias mirror) and the bias cell are read at the rail.

Each device's spectrum S(f) is split into a white part S_w, its value at 4 GHz, and a low part S_l(f) = S(f) - S_w. For the ring's devices these are reported as thermal and flicker. For the devices behind the vtail filter the low part also holds their filtered white noise.

For the reference buffer, the PFD's UP and DN set paths, the divider's output path and the ring buffer, each node of the edge path is held, together with every other node of its block, at the voltages of its crossing in the last 4.5 ns of the kicked run. `.noise` gives the node's noise current. Its charging current I is the held node's device current, or the node's own capacitors times its slope at the crossing where that is larger. With every node held, a capacitor between two moving nodes carries none of the edge's current, and the ring buffer's input is driven through its coupling capacitor alone.

### Budget

`scripts/jitter.py` turns these into phase noise by source. For a current source into node X, with a return node Y where it has one (the rail for the ring's pMOS devices), the sensitivity is h = h_X - h_Y, interpolated at the 24 phases φ_j. The rate of change of the edge time x has the spectrum

    S_x'(f) = mean_j[h(φ_j)^2 S_w(φ_j)] + (mean_j[h(φ_j) sqrt(S_l(f, φ_j))])^2

so white noise counts with the mean square of the ISF and slow noise with its mean. The free-running ring has S_x(f) = S_x'(f) / (2 π f)^2.

An edge node with transition window t_w (swing over slope at the crossing), charging current I and e edges a second contributes

    S_x(f) = S_w t_w / (I^2 e) + (t_w / I)^2 S_l(f)

The loop is taken in discrete time at fref with z = exp(j 2 π f / fref). One PFD pulse corrects the next edge by beta times the error, and the integral path by rho times the sum of errors with a latency of L cycles.

    C(z) = beta + rho z^-L / (1 - z^-1)
    D(z) = z - 1 + C(z)

| Source | Side | Transfer applied to S_x |
|---|---|---|
| ring devices, tail and DAC units, steering, vtail filter, bias, ring buffer | ring | abs((z - 1) / D)^2 |
| reference buffer, PFD, divider | reference | abs(C / D)^2 |
| TDC quantisation, white, S_q = step^2 / 12 x 2 / fref | integral path | abs(rho z^-L / ((1 - z^-1) D))^2 |
| integral DAC carry, first-order sigma-delta across a carry of s LSB | ring, per cycle | abs((1 - z^-1) / D)^2 (s gamma g / fref)^2 / 12 x 2 / fref |

Here g is the ring current per DAC LSB relative to the whole ring current. The transfers are in edge time, so the reference-side noise is passed unchanged in seconds, which is the reference phase multiplied by N in radians at the output. The integrated jitter is the root of the integral of S_x times the transfer from 100 kHz to 125 MHz, and the phase noise is L(f) = 10 log10((2 π N fref)^2 S_x / 2). The script checks that the loop is stable at the given gains and latency and fails on any missing or malformed input.

The DAC carry step s is the worst step at any unary carry over the DAC bench's eight fixed mismatch seeds, computed in the same run with that bench's mismatch writer and step reader, as one dc sweep for each seed at the ring_top of the kicked run. The budget assumes that the lock code dithers across that carry.

The budget is computed twice, once from every sample and once from every other sample of the ISF (the even k of each node) and of the noise phases (the even j). The two totals show how far the sampling has converged.

The free-running ring's phase noise L(f_o) = 10 log10(f_c^2 S_x'(f_o) / (2 f_o^2)) is taken at the offset f_o = 1 MHz from the ring's own devices (the lines ring_thermal and ring_flicker), with f_c the ring's frequency in the kicked run. The oscillator's figure of merit is FOM = L(f_o) + 10 log10(P / 1 mW) - 20 log10(f_c / f_o), where P is the supply voltage times the model's ring current at the lock code. The tail, DAC, steering, vtail and bias lines are left out of it, since they belong to the ring's bias and not to the oscillator.

### Noise run

The noise run is the model's datapath deck at N = 15 (Behavioural model and model bench, section Scenarios and figures), with the fitted model of the corner, the lock point's band and trim, and the integral path loaded with the integer just below the lock code. It runs the RTL's integral datapath through d_cosim with the behavioural PFD, steering and TDC. The oscillator takes 40 steps over each 20 ps fb edge, so that an fb edge is read to 0.5 ps.

Every noise source enters as one current into the ring's rail, which the oscillator turns into frequency through the model's gamma at the lock point. The current is the tail and DAC current times the steering factor times y(t) / gamma, where y(t) is the fractional frequency that the noise file gives. The file holds a random-phase multisine from a fixed seed (15). Its tones lie at every multiple of 50 kHz up to 1 GHz, so that the noise repeats every 20 us, and each tone carries the power that its spectrum puts into its 50 kHz bin, raised against the droop of linear interpolation. The file is sampled every 0.5 ns and read by an XSPICE `filesource`. A `filesource` sets no breakpoints, so a pulse source with corners at every sample makes the solver land on them. A long PWL source would do the same, but ngspice searches its list from the start at every step.

| Line of the budget | How it enters the noise run |
|---|---|
| ring_thermal, ring_flicker, tail, steering, vtail, bias | the spectrum of the rate of the edge time S_x'(f), as fractional frequency at every tone |
| ring_buffer | its edge time spectrum times (2 π f)^2 as fractional frequency, at the tones up to fref / 2 |
| ref_buffer, pfd, divider | their edge time spectrum x_r(t) at the tones up to fref / 2, entered as the fractional frequency minus dx_r/dt, so that fb carries x_r as a divider would. x_r(t) is then taken off every fb edge before the jitter is read |
| tdc | not added, because the run has the behavioural flash and extension with the fitted step |
| dac_carry | a current of (s - 1) DAC LSB that turns on between the integer below the lock code and the next, so that the lock code sits on the worst carry, as the budget assumes |

Taking x_r off fb leaves the output clock of a loop whose fb carries the reference side's noise. The loop then shapes it by C/D and the ring side by (z - 1)/D, as in the budget, but with the flash's dead zone, the quantisation and the integral path as the RTL runs them. The PFD's DN path and the reference buffer are counted on fb with the opposite sign, which has the same spectrum.

The run lasts 2 us from the first reference edge to the record and then one record of 5000 fb edges (20 us). ngspice's `eprint` writes the fb edges through a bridge at half the supply. Each edge time, less x_r at that time and less a grid of 4 ns from the first edge, gives a time error, from which the mean is removed. The transform of the 5000 errors has its bins on the tones, so no window is needed. Each bin counts by the share of its 50 kHz cell that lies between 100 kHz and 125 MHz, and the root of the sum is `jitter_ps`. A missing noise file, a missing, short or garbled edge record, an fb period shorter than half or longer than one and a half reference periods, or an error that wanders by more than a quarter period fails the run.

fb samples the output's phase at fref, so phase noise above 125 MHz folds into the band. The budget integrates the continuous spectrum and leaves that fold out. For the ring's white frequency noise above the loop's bandwidth the fold adds about a tenth.

The run is made at N = 15 only. The budget's totals at N = 8 and 15 agree within 1.3% at every corner in the noise study below, and the model's beta over N spans 0.221 to 0.229 at tt, so that the linear loop shapes the noise nearly alike at every N. The integral path's gain in a carry, which decides the limit cycle described below, follows the DAC's relative step at each N's lock code. One noise run at N = 8 at ff, made outside the bench on the same fit with the budget input of N = 15 and the same seed and carry, gave 7.691 ps against 8.590 ps at N = 15.

## Entry point

`scripts/noise.tcl` provides `noise::estimate corner dir loop`, which the model bench calls at each corner. `corner` is the dictionary of `spice::corner`, `dir` a folder for the runs, and `loop` a dictionary.

| Key | Meaning |
|---|---|
| beta | proportional gain per reference cycle |
| rho | integral gain per reference cycle |
| latency | reference cycles from a measurement to the DAC change, 3 in the loop logic |
| divide | N |
| fref | reference frequency in Hz |
| gamma | dln f / dln I of the ring |
| dac_gain | ring current per DAC LSB, relative to the ring current, at the locked code |
| trim | optional, a trim code found earlier in the same bench |
| carry_step_lsb | optional, a carry step found earlier in the same bench |
| band, code | optional, the band and DAC code that the caller found at this trim, in place of the search |
| ring_current | optional, the ring's current at the lock code in A, for the figure of merit |

It finds the trim with the calibration (`trim::calibrate` where it exists, else `trim::search`), and the band and code by short runs at a 4 ps step limit (3 ps and then 2 ps where a run stalls), runs the kicked transient, the two kinds of noise deck and the carry sweep, and writes `budget.json` and `phase_noise.dat` in `dir`, and `budget_coarse.json` and `phase_noise_coarse.dat` from every other sample. It returns a dictionary with `jitter_ps`, one `NAME_ps` for each source, `coarse_jitter_ps`, and `trim_code`, `band`, `dac_code`, `ring_ghz`, `isf_linearity`, `carry_step_lsb` and the largest ISF magnitude of each node. With `ring_current` it adds `oscillator_phase_noise_dbc` and `oscillator_fom_dbc`.

| Source | Contents |
|---|---|
| ring_thermal, ring_flicker | the ring's inverters and bank switches |
| tail | the tail device and the integral DAC units |
| steering | the steering units, switches and dummy |
| vtail | `tdc_dac`: the filter resistor, the filter capacitor, its bypass and the bias mirror |
| bias | the bias cell |
| pfd | UP and DN set paths |
| ref_buffer | both stages, with an ideal reference source ahead of them |
| divider | the first cell's modulus output, its buffer and fb |
| ring_buffer | all three nodes, at the carrier rate |
| tdc | flash quantisation through the integral path |
| dac_carry | sigma-delta dither across the worst carry |

`scripts/noise_run.tcl` provides `noise_run::run dir parameters vdd input carry N`, which writes the noise run under `dir` from the model's parameters, the budget's input file and the carry step, runs it and returns the jitter in ps. It leaves `noise.txt`, `reference.txt` (the reference side's rate and edge time), `fb.txt` and `phase_noise.dat`, the run's phase noise at each bin in the band, in the run's folder. `scripts/noise_series.py` writes the noise (`synthesise`) and reads the edges (`measure`).

The model bench's jitter group calls the estimate with the model's loop at N = 15 and then the noise run, and prints these figures.

| Figure | Meaning |
|---|---|
| `jitter_ps` | the noise run's integrated jitter, which the row `jitter` reads |
| `budget_jitter_ps` | the budget's total from every sample, with a linear integral path |
| `budget_jitter_coarse_ps` | the same from every other sample |
| `oscillator_fom_dbc` | the free-running ring's figure of merit at 1 MHz, in dBc/Hz |
| `jitter_cpu_s` | CPU seconds of every run of the group, by the runner's account |

The noise study bench (`signoff sim signoff/kumex.toml noise --corner CORNER`, a study outside CI that no row reads) calls the estimate with the design-point loop of beta 0.18, rho 0.0070, latency 3, gamma 0.8 and g = 0.25 / 1024, at N = 15 and then N = 8, and prints every figure with the prefix `n15_` or `n8_` and the CPU seconds of each call. `make noise` runs it at `CORNER` and plots the N = 15 phase noise by source into `build/noise/phase_noise.png` with `scripts/plot_noise.tcl`. The committed plot comes from `make jitter-plot`.

## What is not counted

The supply is ideal. The reference source ahead of the reference buffer is ideal. The PFD's reset path, which ends UP and DN together, and the internal nodes of the divider's first cell ahead of its modulus output are not counted. The TDC's own device noise is not counted, only its quantisation. The budget takes the TDC quantisation as white, although in lock the mid-tread flash reads mostly zero and the resting error is deterministic (design review, L15), and the noise run has the flash's real quantisation in its place. The ISF is sampled at 16 phases for each stage node and 8 for the rail, and linear interpolation between them sets the sensitivity at the noise phases. The device capacitances of an edge node are not counted in its charging current, which makes each edge line an upper bound.

The noise run holds no noise below 50 kHz, which lies outside the band but moves the loop's resting point inside the dead zone. Its tones stop at 1 GHz, and above 125 MHz they reach fb only by folding. The rail current carries the noise without the ring's own change of gamma with current.

## Results

### Model bench

The figures below come from `KUMEX_JOBS=2 KUMEX_MODEL_SCOPE=jitter signoff sim signoff/kumex.toml model --corner CORNER` on a machine shared with other runs, on the tree before the integral gain followed the designed steering shares, the model took the divider delay and the vtail filter took its held-off p capacitor. The whole run's figures on this tree are in the datasheet. The fit and the estimate's runs are on the schematic netlists (transistors), and the noise run is on the model. Every figure is an estimate from simulated sensitivities and device noise.

| Figure | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| `jitter_ps`, the noise run, seed 15 | 2.684 ps | 2.266 ps | 8.590 ps, over the specification's 5 ps |
| `budget_jitter_ps`, 16 ISF and 24 noise phases | 2.204 ps | 2.095 ps | 3.096 ps |
| `budget_jitter_coarse_ps`, 8 ISF and 12 noise phases | 2.225 ps | 2.087 ps | 3.087 ps |
| free-running ring's phase noise at 1 MHz | -97.9 dBc/Hz | -95.1 dBc/Hz | -98.8 dBc/Hz |
| `oscillator_fom_dbc` | -167.1 dBc/Hz | -164.8 dBc/Hz | -167.7 dBc/Hz |
| ring's power, frequency in the kicked run | 1.71 mW, 3.768 GHz | 1.45 mW, 3.713 GHz | 1.77 mW, 3.723 GHz |
| worst DAC carry over 8 seeds | 10.61 LSB | 11.96 LSB | 14.62 LSB |
| `jitter_cpu_s` | 330.8 | 325.0 | 347.9 |
| CPU s of the kicked run, the held ring's noise and the noise run | 173.4, 38.2, 110.5 | 169.7, 30.9, 112.7 | 168.4, 34.9, 120.2 |

The budget's lines at the dense sampling, in ps, were these.

| Line | tt | ss | ff |
|---|---|---|---|
| ring_thermal | 0.351 | 0.512 | 0.317 |
| ring_flicker | 0.010 | 0.016 | 0.006 |
| tail | 0.332 | 0.303 | 0.377 |
| steering | 0.221 | 0.292 | 0.214 |
| vtail | 0.679 | 0.638 | 0.618 |
| bias | 0.242 | 0.307 | 0.163 |
| pfd | 0.196 | 0.320 | 0.131 |
| ref_buffer | 0.036 | 0.057 | 0.026 |
| divider | 0.067 | 0.112 | 0.042 |
| ring_buffer | 0.082 | 0.128 | 0.065 |
| tdc | 0.729 | 0.696 | 0.736 |
| dac_carry | 1.86 | 1.68 | 2.88 |

At tt and ss the noise run lies 10 to 20% above the budget. Its phase noise lies up to about 18 dB above the budget's below 1 MHz, because the integral path rests while the error stays inside the flash's dead zone and the proportional path alone suppresses the ring side's slow noise (vtail, bias, tail). The budget's TDC line, which takes the quantisation as white through a linear integral path, has no counterpart in the run. At ff the noise run breaks into bursts of a limit cycle at about 9.2 MHz, up to 28 ps either side, while the sigma-delta dithers across the worst carry of 14.6 LSB at the lock code, and the row fails (the note The worst DAC carry at the lock code sets off a limit cycle at ff).

`doc/plots/phase_noise.png` shows the budget's phase noise by source at tt, N = 15, with the noise run's phase noise at each 50 kHz bin, drawn by `scripts/plot_noise.tcl` from the tt run of the table above. `make jitter-plot` repeats that run and the drawing.

### Slow-cold crossing

`KUMEX_JOBS=2 make jitter-crossing` runs `KUMEX_MODEL_SCOPE=jitter signoff sim signoff/kumex.toml model --corner ss_0p665v_125c --at temp=-40`, which is ss devices at -40 C and 0.665 V with rscale 1.15 and cscale 1.10. The run below was made on the tree before the vtail filter's capacitor became the held-off p device, when the fitted time constant fell there to 0.658 us against 1.376 us at tt. The held-off p device holds 22 to 26 pF at every corner and crossing (the TDC reference, section Design), and the crossing has not been run again with it. That run gave these figures, with the fit on the schematic netlists (transistors) and the noise run on the model, all an estimate from simulated sensitivities and device noise.

| Figure | ss devices, -40 C, 0.665 V |
|---|---|
| `jitter_ps`, the noise run, seed 15 | 7.239 ps, over the specification's 5 ps |
| `budget_jitter_ps`, `budget_jitter_coarse_ps` | 3.215 ps, 3.269 ps |
| budget's vtail, bias and dac_carry lines | 1.41 ps, 0.465 ps, 2.68 ps |
| free-running ring's phase noise at 1 MHz, `oscillator_fom_dbc` | -98.8 dBc/Hz, -168.4 dBc/Hz |
| trim, integral gain, worst DAC carry over 8 seeds | 37, 20, 15.85 LSB |
| `jitter_cpu_s` | 330.4 |

The vtail line is twice its value at the corners, because the filter's corner lies at 242 kHz, inside the band. The noise run's error breaks into the same bursts of a limit cycle as at ff for most of the record (1 us windows of 1.6 to 11.9 ps rms), with the worst carry of 15.85 LSB at the lock code. The same noise run with a carry of one LSB, made outside the bench on the same fit and budget input, gave 3.168 ps. The same command prints the bandwidth and peaking of the phase response there, among them 13.22 MHz at one N against the specification's 6 to 12 MHz.

### Repeatability and sampling

The noise run was repeated outside the bench on the same fit and budget input with other seeds. The tones keep their powers and only their phases change, so the spread comes from the loop's nonlinearity, from how often and how long the error leaves the dead zone.

| Run | tt | ff |
|---|---|---|
| seed 15, the bench's | 2.684 ps | 8.590 ps |
| seed 16 | 1.923 ps | 6.748 ps |
| seed 17 | 2.083 ps | not run |
| seed 15, carry of 1 LSB | not run | 2.269 ps |

The budget was also computed from subsets of the tt and ss runs' samples. Every other ISF sample in phase order and every other or third noise phase give totals within 1% of the dense sampling, and the ring side's lines move by up to 4%. At 6 noise phases the ring's own line falls by a quarter and the figure of merit to about -170 dBc/Hz, so the noise phases need 12 or more.

| ISF phases, stage nodes and rail | Noise phases | tt total | tt vtail | tt FOM | ss total | ss vtail | ss FOM |
|---|---|---|---|---|---|---|---|
| 16 and 8 | 24 | 2.204 ps | 0.679 ps | -167.1 | 2.095 ps | 0.638 ps | -164.8 |
| 16 and 8 | 12 | 2.199 ps | 0.676 ps | -167.7 | 2.091 ps | 0.634 ps | -165.0 |
| 8 and 4 | 24 | 2.191 ps | 0.651 ps | -167.1 | 2.110 ps | 0.664 ps | -164.7 |
| 8 and 4 | 12 | 2.190 ps | 0.650 ps | -167.3 | 2.108 ps | 0.664 ps | -164.8 |
| 8 and 4 | 6 | 2.178 ps | 0.651 ps | -169.9 | not computed | | |
| 4 and 2 | 12 | 2.164 ps | 0.591 ps | -167.4 | not computed | | |

Before the sampling was doubled, the same command at tt gave a budget of 2.194 ps for the row with `jitter_cpu_s` of 117.5, of which the kicked run took 88.6 s and the held ring's noise 19.8 s.

### Noise study on an earlier tree

The table gives the figures of `signoff sim signoff/kumex.toml noise --corner CORNER` at each corner on an earlier tree, with 8 ISF and 12 noise phases, on the schematic netlists (transistors) with the vtail filter of 90 kOhm and its MOS capacitor, through the budget at the design-point loop. Each is an estimate from the ISF and device noise. At N = 8 the run takes the trim and the carry step of the run at N = 15. The band search of the tt run stepped at 3 ps, those of ss and ff at 4 ps and, where a run stalled, 3 ps.

| Line, ps rms | tt, N = 15 | tt, N = 8 | ss, N = 15 | ss, N = 8 | ff, N = 15 | ff, N = 8 |
|---|---|---|---|---|---|---|
| total | 3.11 | 3.07 | 2.83 | 2.84 | 4.00 | 4.01 |
| ring_thermal | 0.46 | 0.47 | 0.53 | 0.65 | 0.41 | 0.34 |
| ring_flicker | 0.008 | 0.009 | 0.017 | 0.017 | 0.012 | 0.010 |
| tail | 0.46 | 0.44 | 0.37 | 0.34 | 0.39 | 0.41 |
| steering | 0.26 | 0.25 | 0.28 | 0.27 | 0.21 | 0.21 |
| vtail | 1.38 | 1.29 | 0.98 | 0.91 | 1.10 | 1.12 |
| bias | 0.74 | 0.69 | 0.64 | 0.60 | 0.48 | 0.48 |
| pfd | 0.18 | 0.17 | 0.30 | 0.30 | 0.12 | 0.12 |
| ref_buffer | 0.033 | 0.033 | 0.054 | 0.054 | 0.023 | 0.023 |
| divider | 0.061 | 0.064 | 0.11 | 0.11 | 0.037 | 0.039 |
| ring_buffer | 0.080 | 0.22 | 0.12 | 0.34 | 0.063 | 0.18 |
| tdc | 0.66 | 0.66 | 0.66 | 0.66 | 0.66 | 0.66 |
| dac_carry | 2.50 | 2.50 | 2.37 | 2.37 | 3.71 | 3.71 |
| trim code | 80 | 80 | 57 | 57 | 101 | 101 |
| band | 3 | 17 | 3 | 16 | 4 | 19 |
| DAC code | 447 | 545 | 496 | 576 | 665 | 564 |
| ring in the kicked run, GHz | 3.760 | 2.019 | 3.761 | 2.022 | 3.759 | 2.017 |
| isf_linearity | 0.99 | 1.16 | 0.98 | 1.14 | 1.12 | 1.08 |
| carry step, LSB | 10.5 | 10.5 | 9.9 | 9.9 | 15.6 | 15.6 |
| largest ISF of stage1, s/C | 464 | 433 | 476 | 473 | 455 | 425 |
| largest ISF of the rail, s/C | 431 | 432 | 408 | 366 | 312 | 342 |
| CPU seconds of the estimate | 447 | 369 | 514 | 396 | 476 | 387 |

The total is largest at ff, 4.0 ps at both N, against the specification's 5 ps. The largest line is the integral DAC's carry, which assumes that the lock code dithers across the worst carry over the eight seeds (15.6 LSB at ff), and falls in proportion to the step for a lock code away from a carry. Next come the vtail filter, where the 90 kOhm resistor gives most and the MOS capacitor and the bias mirror's input device about half as much each, the TDC's quantisation through the integral path and the bias cell. The ring's own devices give at most 0.65 ps, because the loop suppresses the ring's noise below its bandwidth, where the ring's flicker lies. The ring buffer's line is larger at N = 8, where its input's edge is slower.

Two runs at tt, N = 15, with the kicks at slightly different phases, gave lines within about 10% of each other (vtail 1.22 and 1.38 ps, ring thermal 0.41 and 0.46 ps), which is the repeatability of the ISF sampling. The large kicks gave 0.98 to 1.16 of the small kicks' ISF at the ISF's peak. The run does not separate the kick's nonlinearity from the error of interpolating the small kicks' ISF to the large kick's phase, so 2 fC is linear within about 16% by this check.

The estimate's CPU time at tt, N = 15, was about 40 s for the calibration, 80 s for the band search, 260 s for the kicked run, 36 s for the held ring's noise, 4 s for the edges, 15 s for the eight carry sweeps and 7 s for the budget, on a machine shared with other runs. Over the three corners a call at N = 15, which also calibrates and measures the carries, took 447 to 514 CPU seconds, and a call at N = 8 took 369 to 396, above the aim of 5 minutes for a call from the model bench. A caller that passes its own trim, band and code saves about two minutes. The whole study, both N, took 808 CPU seconds at tt, 904 at ss and 856 at ff.
