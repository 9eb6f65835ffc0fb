# Kumex datasheet

Kumex multiplies a 250 MHz reference by an integer N of 8 to 15 and delivers 2.0 to 3.75 GHz at the end of a four-level clock spine. A current-starved three-stage ring runs at the output frequency. Its current is set by a tail mirrored from the calibrated bias, a segmented integral DAC and 32 coarse bands of switched capacitance. The PFD drives steering that moves 0.26 (UP) and 0.30 (DN) of the whole ring current for the length of each pulse, so the proportional gain per reference cycle is a device ratio times the ring's gamma. A two-stage TDC, a mid-tread flash line beside an exponential extension, feeds the integral path in the logic, which drives the DAC through a first-order sigma-delta. One calibration sets the shared bias so that a replica of 32 C units equals the reference period, which ties the TDC and the ring's tail current to the reference.

The figures below are pre-layout. Every one names its run and says whether it comes from transistors (the schematic netlists of the leaf cells with the kit's BSIM-CMG models) or from a behavioural block.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd`, `vdd_spine` | 0.70 V, plus or minus 5% |
| Junction temperature | -40 to 125 C |
| Reference | 250 MHz, driven through 200 ohm with 20 ps edges in every bench |
| Divide ratio N | 8 to 15, divider program p[2:0] = N - 8 |
| Output | 2.0 to 3.75 GHz in 250 MHz steps |

| Corner | Process | Supply | Temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt_0p70v_25c | tt | 0.70 V | 25 C | 1.00 | 1.00 |
| ss_0p665v_125c | ss | 0.665 V | 125 C | 1.15 | 1.10 |
| ff_0p735v_m40c | ff | 0.735 V | -40 C | 0.85 | 0.90 |

Every local net carries 0.15 fF of wire, every spine segment 300 ohm and 60 fF as a pi, and all of them spread with rscale and cscale. Mismatch is a threshold offset of 30 mV for a one-fin minimum-length device, falling as one over the root of fins times length over 20 nm.

## Blocks

Each leaf cell is an xschem schematic in `cells/`, netlisted by `scripts/netlist.tcl`. The levels above them are SPICE: `spice/loop.sp` holds the closed loop on transistors (`loop`) and the settling runs' loop (`loop_settling`), in which the ring's inverters and cap banks, the ring buffer and the divider are one current-controlled oscillator at the ring's rail, `spice/spine.sp` the four-level spine and `spice/kumex.sp` the PLL with its spine. The block references are `doc/oscillator.md`, `doc/tdc.md`, `doc/pfd.md`, `doc/divider.md`, `doc/logic.md`, `doc/loop.md`, `doc/model.md` and `doc/jitter.md`. The logic's ports, registers and sequences are in `doc/logic.md`.

| Cell | Ports | Function |
|---|---|---|
| ref_buffer | in out vdd vss | squares the reference and drives the PFD, TDC, bbpd, logic and switch |
| pfd | ref fb gate up upb dn dnb vdd vss | tri-state PFD with complementary outputs; `gate` low holds UP and DN off without a clock |
| steering | up upb dn dnb ring_top rail vdd vss | divides the tail and DAC current between the ring's rail and a dummy by device ratio, 0.26 of it added by UP and 0.30 taken by DN |
| ring | vtail ring_top rail band[4:0] out vdd vss | tail device and three current-starved stages on `rail`, with a cap_bank on each stage node |
| cap_bank | node band[4:0] vss | five binary switched capacitors; a high bit adds capacitance |
| integral_dac | unary_n[30:0] binary_n[4:0] vtail ring_top vdd vss | 31 unary units of 32 LSB and a binary part of 1 to 16 LSB, controls active low |
| bias | ibias vdd vss | a PTAT beta multiplier and a Vgs/R current summed, with start-up, for a near-flat tail current at a held trim |
| tdc_dac | trim[6:0] ibias bias_tdc vtail fast vdd vss | the calibrated unit current; `vtail` leaves through 75 kOhm and 10 to 18 pF of n gate capacitance, a low-pass near 150 kHz shared by ring, steering and DAC, whose resistor `fast` bypasses while the trim moves |
| ring_buffer | in out vdd vss | restores full swing from the starved ring |
| div23 | clk modin p_n modout out vdd vss | TSPC 2/3 cell |
| divider | clk p[2:0] fb vdd vss | three div23 cells, N = 8 to 15, program retimed on the fb edge |
| flash_line | start stop code[7:0] bias vdd vss | eight taps of one delay unit each, loaded in steps of about an eighth of a C unit, mid-tread |
| delay_unit | in out bias vdd vss, parameter k | starved unit loaded with k C units, its ramp cleared by 40 fins between measurements |
| tdc | ref fb ext_on code[7:0] region[4:0] lead bias vdd vss | flash line and the exponential extension of 1 to 16 C units, started and stopped by edge-set latches that its own sample clears |
| bbpd | ref even odd a b early vdd vss | compares the 32 C replica with the next reference edge |
| clock_switch | pll ref sel rst_n ref_lost ack out vdd vss | glitch-free switch with a synchroniser in each domain and an asynchronous clear |
| spine_buffer | in out vdd vss | one spine level on the spine supply |

Steering divides the current of `ring_top` and passes the ring's share on to `rail`, so both cells reach both nodes and steering needs no bias of its own. The bbpd holds the divide-by-two and the starts of its two units. The switch takes `ref_lost`, which clears the reference enable without a reference edge.

## Results by corner

The figures in this table are from the last whole run of `.ci/run` (`signoff run signoff/kumex.toml`), on transistors. In the loop bench's two settling runs, one from the lock code and one 32 LSB off it, the ring's inverters and cap banks, the ring buffer and the divider are one current-controlled oscillator at the ring's rail, fitted to transistor runs at the same corner, and tail, steering, integral DAC, PFD, TDC, bias and tdc_dac are transistors. Its ten-cycle runs have every block but the spine on transistors, and its model run is behavioural. Mismatch figures are the worst of 8 fixed seeds. The tdc column at tt and the loop column at ff come from those benches run alone with `signoff sim` after the two mends that followed the whole run, which had stopped them early.

| Figure | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|---|
| Trim code after calibration (ring bench) |  | 74 | 36 | 102 |
| Lowest band at code 0 (`ring.fmin_ghz`) | at most 2.0 GHz | 1.440 GHz | 1.355 GHz | 1.499 GHz |
| Highest band at code 1023 (`ring.fmax_ghz`) | at least 3.75 GHz | 5.568 GHz | 5.193 GHz | 5.601 GHz |
| Least overlap of adjacent bands (`ring.overlap_mhz`) | at least 1 MHz | 199.6 MHz | 113.3 MHz | 253.9 MHz |
| Ring gamma at code 0 |  | 0.800 | 0.766 | 0.815 |
| Ring gamma at code 512 |  | 0.807 | 0.771 | 0.803 |
| Ring gamma at code 1023 |  | 0.808 | 0.809 | 0.821 |
| Steering gain at code 512 |  | 17.62 % | 16.08 % | 18.18 % |
| Steering gain spread over codes 0, 512, 1023 (`ring.steer_spread_pct`, own row) | at most 3% | 0.28 % | 0.64 % | 0.59 % |
| vtail rejection at 10 MHz (`ring.vtail_rejection_db`, own row) | at least 26 dB | 36.7 dB | 33.5 dB | 39.6 dB |
| vtail filter corner |  | 146.7 kHz | 210.3 kHz | 104.1 kHz |
| Ring within 1% after an 8 LSB trim step, bypass closed |  | 25 ns | 10 ns | 45 ns |
| The same with the bypass open, extrapolated from the fitted pole |  | 1455 ns | 396 ns | 2774 ns |
| Ring, steering and DAC power at 3.75 GHz |  | 2.33 mW | 2.01 mW | 2.38 mW |
| Trim code of the tdc bench, nominal devices |  | 74 | 36 | 102 |
| 32 C units against 4 ns (`tdc.c32_error_pct`), worst of nominal and 8 seeds | at most 3% | 1.16 % | 0.32 % | 1.82 % |
| Flash line against one C unit (`tdc.flash_error_steps`), worst | at most 1 step | 0.80 steps | 1.11 steps | 1.02 steps |
| Replica clear against a discharged replica (`tdc.replica_clear_error_pct`, own row) | at most 0.3% | 0.014 % | 0.271 % | 0.013 % |
| Calibration time to done, nominal devices |  | 418 ns | 962 ns | 866 ns |
| Seeds whose flash code is not 0 at zero error | 0 | 0 of 8 | 0 of 8 | 0 of 8 |
| Seeds whose flash code is not 0 at 0.4 step late | 0 | 3 of 8 | 2 of 8 | 3 of 8 |
| Seeds whose flash code is not 0 at 0.4 step early | 0 | 0 of 8 | 1 of 8 | 0 of 8 |
| Shortest pulse at the spine end (`spine.min_pulse_ps`) | at least 106.67 ps | 121.2 ps | 120.0 ps | 123.5 ps |
| Spine delay |  | 135.4 ps | 188.4 ps | 99.0 ps |
| Duty at the spine end, nominal devices |  | 50.15 % | 49.22 % | 49.89 % |
| Duty at the spine end, worst of 8 seeds (`spine.duty_pct`, stretch) | 47 to 53% | 51.53 % | 47.29 % | 50.89 % |
| Largest phase error, last 16 cycles, from the lock code and 32 LSB off (`loop.phase_error_ps`) | at most 30 ps | 14.00, 18.02 ps | 14.53, 24.44 ps | 13.33, 30.22 ps |
| Cycle slips, every run (`loop.cycle_slips`) | 0 | 0 | 0 | 0 |
| First correction over beta times the step (`loop.correction_ratio`, own row) | 0.5 to 1.5 | 1.142 | 1.183 | 1.027 |
| First correction opposes the step (`loop.correction_sign`) | 1 | 1 | 1 | 1 |
| Supply power in lock at 3.75 GHz (`loop.power_mw`) | at most 16 mW at tt | 2.47 mW | 2.15 mW | 2.53 mW |
| Reference spur (`loop.ref_spur_dbc`, stretch) | at most -35 dBc | -53.5 dBc | -56.1 dBc | -57.5 dBc |
| Model against transistors on a 50 ps step (`loop.step_error_pct`) | at most 20% | 7.2 % | 8.8 % | 4.5 % |
| Worst DAC carry step over 8 seeds (`dac.carry_step_lsb`, own row) | at most 4 LSB | 10.6 LSB | 12.5 LSB | 14.4 LSB |

The steering gain is the relative change of frequency with UP held on. The supply power leaves out the logic, which runs as RTL, and the spine, which has its own supply. The spur is measured at the clock switch's output from the ten-cycle run's edges, the spine being taken as a delay that does not vary in time.

## Logic

The logic bench runs `kumex_logic` through d_cosim around the behavioural model with its stated tt parameters (`model::nominal` in `scripts/model.tcl`), once, as consecutive operations on one transient where the chip would run them. Its figures are from the last whole run. Relock is timed from the register write to the lock that lasts.

| Case | Result |
|---|---|
| Reset test in Icarus (`logic.unknown_outputs`) | 0 outputs unknown after reset |
| Cold start at N = 15 | lock at 17.83 us, trim 68, tile on the PLL at 17.84 us |
| Cold start at N = 8 | lock at 17.83 us, tile on the PLL at 17.85 us |
| Changes of N, 15 to 8, 8 to 9, 9 to 8 and 8 to 15 | relock in 0.296 to 0.300 us, tile on the reference and back |
| Writes of N = 3 and N = 16 | refused, `bad_write` set, N and lock kept |
| Reference lost in lock | flag 0.90 periods after the first missing edge, PFD gated and tile on the PLL 50 ps after it, DAC code held, frequency within 0.150% over 2 us |
| Reference lost during an N change | flag 0.90 periods after the first missing edge, the loaded N kept |
| Calibration that cannot succeed | `cal_fail` at 2.02 us with the trim held at 127, the tile kept on the reference and never on the PLL |
| Recalibration backstop under a slow drift | at code 66 the tile moved to the reference at 30.17 us, calibration and band search ran again, and the tile was back on the PLL at 47.86 us at code 387 |
| Checks failed (`logic.failures`) and cases run (`logic.cases`) | 0 failed checks in 11 cases |

## Model

The model rows are judged by the model bench, which runs outside CI (`make model-study`), and their figures below come from its last runs, `signoff sim` of the model bench at each corner before the bench moved to `studies/model.toml`. Those runs used the cells as they stood before the last change of `bias` and `tdc_dac`: tt and ss without the vtail bypass, ff with its first version. The fit is on transistors and everything after it on the model. The tt run was whole, the ss run left out the loss runs and the jitter estimate, and the ff run made the fit and the phase response alone.

| Figure (model) | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|---|
| Closed-loop bandwidth over N, 3 ps phase step (`model.bandwidth_mhz`) | 6 to 12 MHz | 6.93 to 8.20 MHz | 5.65 to 8.03 MHz | 6.30 to 8.97 MHz |
| Closed-loop bandwidth over N, 50 ps phase step | 6 to 12 MHz | 6.38 to 6.79 MHz | 5.74 to 6.17 MHz | 6.80 to 7.19 MHz |
| Peaking over N (`model.peaking_db`) | at most 2 dB | 0.17 dB | 0.07 dB | 0.10 dB |
| Proportional gain beta over N | | 0.175 to 0.181 | 0.158 to 0.168 | 0.181 to 0.189 |
| Integral gain setting | | 11 | 13 | 10 |
| Cold start to lasting lock at N = 15 | | 17.69 us | 18.02 us | not run |
| Relock, worst of 57 requests (`model.relock_us`) | at most 2 us | 0.300 us | 0.300 us | not run |
| Loss flag, six cases (`model.refloss_flag_periods`) | at most 2 periods | 0.89 to 1.21 | not run | not run |
| Frequency held over 2 us after the flag (`model.refloss_drift_pct`) | at most 1% | 0.13 to 0.16% | not run | not run |

The bandwidth at ss misses 6 MHz because beta there is 0.158 to 0.168 against the design's 0.18. The 50 ps response settles 17 to 20% above the step, where the integral path rests in the flash's dead zone, and is divided by that final value. The loss drift of the search case at N = 15 read 10.06% in that run, against the periods of the band tried before the loss. The model bench's call of the jitter estimate failed at tt on a reader since mended, and was not run again.

## Jitter

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in transient. The ring's impulse sensitivity comes from charge kicks in one transient of the transistor ring, and each source's noise from `.noise` at the cycle's bias points. A Python budget shapes every source by the loop's discrete-time transfer and integrates from 100 kHz to 125 MHz (`doc/jitter.md`). The figures are from the noise study (`make noise`, `signoff sim signoff/kumex.toml noise`) at N = 15 with the design-point loop, on the vtail filter's first version of 90 kOhm. The row `jitter` is judged through the model bench and stands in `signoff/pending`.

| Source, ps rms (estimate) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| Integral DAC carry steps, worst of 8 seeds | 2.50 | 2.37 | 3.71 |
| vtail filter | 1.38 | 0.98 | 1.10 |
| Bias | 0.74 | 0.64 | 0.48 |
| TDC quantisation through the integral path | 0.66 | 0.66 | 0.66 |
| Ring, thermal | 0.46 | 0.53 | 0.41 |
| Tail | 0.46 | 0.37 | 0.39 |
| Steering | 0.26 | 0.28 | 0.21 |
| PFD | 0.18 | 0.30 | 0.12 |
| Ring buffer | 0.08 | 0.12 | 0.06 |
| Divider | 0.06 | 0.11 | 0.04 |
| Reference buffer | 0.03 | 0.05 | 0.02 |
| Ring, flicker | 0.01 | 0.02 | 0.01 |
| Total, 100 kHz to 125 MHz (limit 5 ps) | 3.11 | 2.83 | 4.00 |

With the earlier 5 MOhm filter the same estimate gave 7.8 ps at tt, 6.9 ps of it from the filter resistor.

## Plots

`doc/plots/ring_tuning.png` shows every band from the lowest to the highest integral code at the three corners, drawn by `scripts/plot_tuning.tcl` from the ring bench's logs of the last whole run.

![ring bands](plots/ring_tuning.png)

`doc/plots/lock_transient.png` shows the phase error and the integral code of a tt settling run, drawn by `scripts/plot_lock.tcl` from the loop bench's run folder (`make lock`). This one is from the last whole run's loop bench at tt, the settling run from the lock code with a 100 ps error. The error rests near -10 ps, inside the half step around zero where the mid-tread flash reads 0 and the integral path rests.

![lock transient](plots/lock_transient.png)

`doc/plots/phase_noise.png` shows the estimated phase noise by source at tt and N = 15, drawn by `scripts/plot_noise.tcl` from the noise study's run (`make noise`) on the vtail filter's first version. It is an estimate from the ring's impulse sensitivity and device noise.

![phase noise by source](plots/phase_noise.png)

## Open items

Rows not met or not built, with their figures and reasons, stand in `signoff/pending`. The main ones are the model rows, whose bench runs outside CI, the bandwidth at ss, the flash codes at plus and minus 0.4 step under mismatch, the integral DAC's carry step, the held-trim drift over temperature and the logic's flow.
