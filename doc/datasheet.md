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

Each leaf cell is an xschem schematic in `cells/`, netlisted by `scripts/netlist.tcl`. The levels above them are SPICE: `spice/loop.sp` holds the closed loop on transistors (`loop`) and the settling runs' loop (`loop_settling`), in which the ring's inverters and cap banks, the ring buffer and the divider are one current-controlled oscillator at the ring's rail, `spice/spine.sp` the four-level spine and `spice/kumex.sp` the PLL with its spine (section Top level). The block references are `doc/oscillator.md`, `doc/tdc.md`, `doc/pfd.md`, `doc/divider.md`, `doc/logic.md`, `doc/loop.md`, `doc/model.md` and `doc/jitter.md`. The logic's ports, registers and sequences are in `doc/logic.md`.

| Cell | Ports | Function |
|---|---|---|
| ref_buffer | in out vdd vss | squares the reference and drives the PFD, TDC, bbpd, logic and switch |
| pfd | ref fb gate up upb dn dnb vdd vss | tri-state PFD with complementary outputs; `gate` low holds UP and DN off without a clock |
| steering | up upb dn dnb ring_top rail vdd vss | divides the tail and DAC current between the ring's rail and a dummy by device ratio, 0.26 of it added by UP and 0.30 taken by DN |
| ring | vtail ring_top rail band[4:0] out vdd vss | tail device and three current-starved stages on `rail`, with a cap_bank on each stage node |
| cap_bank | node band[4:0] vss | five binary switched capacitors; a high bit adds capacitance |
| integral_dac | unary_n[30:0] binary_n[4:0] vtail ring_top vdd vss | 31 unary units of 32 LSB and a binary part of 1 to 16 LSB, controls active low |
| bias | ibias vdd vss | a PTAT beta multiplier and a Vgs/R current summed, with start-up, for a near-flat tail current at a held trim |
| tdc_dac | trim[6:0] ibias bias_tdc vtail fast vdd vss | the calibrated unit current; `vtail` leaves through 100 kOhm and a held-off pmos_sram capacitor of 22 to 26 pF, a low-pass below 100 kHz at every corner and crossing shared by ring, steering and DAC, whose resistor `fast` bypasses while the trim moves |
| ring_buffer | in out vdd vss | restores full swing from the starved ring |
| div23 | clk modin p_n modout out vdd vss | TSPC 2/3 cell |
| divider | clk p[2:0] fb vdd vss | three div23 cells, N = 8 to 15, program retimed on the fb edge |
| flash_line | start stop code[7:0] bias vdd vss | eight taps of one delay unit each, loaded in steps of about an eighth of a C unit, mid-tread |
| delay_unit | in out bias vdd vss, parameter k | starved unit loaded with k C units, its ramp cleared by 40 fins between measurements |
| tdc | ref fb ext_on code[7:0] region[4:0] lead bias vdd vss | flash line and the exponential extension of 1 to 16 C units, started and stopped by edge-set latches that its own sample clears |
| bbpd | ref even odd a b early vdd vss | compares the 32 C replica with the next reference edge |
| clock_switch | pll ref sel rst_n ref_lost ack_pll ack_ref out vdd vss | glitch-free switch with a synchroniser in each domain. Reset clears a running clock's enable through its synchroniser and a stopped clock's through a held clear |
| spine_buffer | in out vdd vss | one spine level on the spine supply |

Steering divides the current of `ring_top` and passes the ring's share on to `rail`, so both cells reach both nodes and steering needs no bias of its own. The bbpd holds the divide-by-two and the starts of its two units. The switch takes `ref_lost`, which clears the reference enable without a reference edge.

## Top level

The level `kumex` in `spice/kumex.sp` is the closed loop `loop` with the four-level spine after its clock switch. It holds every analog block of the IP, the calibration detector with its 32 C replica and unloaded unit included. The logic `kumex_logic` joins it through the ports below, and every input of the logic that is not part of the register port meets one of them. The logic's own ports are in `doc/logic.md`. The register port and the status outputs are not brought out at this level yet.

| Port | Direction | Logic port | Function |
|---|---|---|---|
| `ref_in` | in | | reference, 250 MHz |
| `clk_tile` | out | | spine end, the tile's clock pin |
| `gate` | in | `gate` | PFD gate, low holds UP and DN off |
| `ext_on` | in | `ext_on` | TDC extension on |
| `unary_n[30:0]`, `binary_n[4:0]` | in | `unary_n`, `binary_n` | integral DAC controls, active low |
| `code[7:0]`, `region[4:0]`, `lead` | out | `code`, `region`, `lead` | TDC flash code, extension region and sign |
| `trim[6:0]` | in | `trim` | calibration code of `tdc_dac` |
| `fast` | in | `fast` | bypass of the vtail filter resistor |
| `band[4:0]` | in | `band` | coarse band |
| `p[2:0]` | in | `p` | divider program, N - 8 |
| `sel` | in | `sel` | clock switch selection, high for the PLL |
| `rst_n` | in | `rst_n` | clock switch reset, active low |
| `ref_lost` | in | `ref_lost` | clears the reference enable without a reference edge |
| `ack` | out | `ack_pll` | PLL enable of the clock switch |
| `ack_ref` | out | `ack_ref` | reference enable of the clock switch |
| `early` | out | `early` | bbpd decision, high when the 32 C replica finished first |
| `ring_clock` | out | `ring_clock` | ring buffer output, the loss detector's clock |
| `ref` | out | `ref_clock` | buffered reference, the logic's clock |
| `fb` | out | `fb` | divider output |
| `vdd`, `vdd_spine`, `vss` | supply | | PLL supply, spine supply and ground |

## Results by corner

The figures in this table come from the whole run of `.ci/run` on commit 4ee366f, on transistors, except the two trim-step rows, which come from `make ring-settling` on the tree before the vtail filter's capacitor became the held-off p device, the two rows of the calibration on the loop level, which name their run, and the model rows of the loop bench. In the loop bench's two settling runs, one from the lock code and one 32 LSB off it, the ring's inverters and cap banks, the ring buffer and the divider are one current-controlled oscillator at the ring's rail, fitted to transistor runs at the same corner, and tail, steering, integral DAC, PFD, TDC, bias and tdc_dac are transistors. The run 32 LSB off lasts until the logic's lock detector declares lock. The ten-cycle runs have every block but the spine on transistors, with the switch output loaded by the spine's first buffer. The spine runs in a deck of its own on transistors, driven by the switch output recorded in the step-free run. The model rows compare the model bench's model, fitted by the loop bench itself, with the settling runs and the ten-cycle runs. Mismatch figures are the worst of 8 fixed seeds. That run ended SIGNOFF FAIL. The loop bench failed at ss, where its lock code search ended beyond its bound after two steps, and the dac bench at ff, where an operating point of seed 1 failed on a singular matrix inside tdc_dac, so those cells read failed. The notes The lock code search at ss ended after two steps beyond its bound and The dac bench lost an operating point at ff with the held-off p capacitor give the causes and what was changed.

| Figure | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|---|
| Trim code after calibration (ring bench) |  | 75 | 39 | 102 |
| Lowest band at code 0 (`ring.fmin_ghz`) | at most 2.0 GHz | 1.392 GHz | 1.302 GHz | 1.457 GHz |
| Highest band at code 1023 (`ring.fmax_ghz`) | at least 3.75 GHz | 5.395 GHz | 5.009 GHz | 5.451 GHz |
| Least overlap of adjacent bands (`ring.overlap_mhz`) | at least 1 MHz | 192.9 MHz | 105.6 MHz | 246.7 MHz |
| Ring gamma at code 0 |  | 0.789 | 0.745 | 0.797 |
| Ring gamma at code 512 |  | 0.792 | 0.757 | 0.805 |
| Ring gamma at code 1023 |  | 0.805 | 0.789 | 0.814 |
| Steering gain at code 512 |  | 22.22 % | 20.06 % | 23.08 % |
| Steering gain spread over codes 0, 512, 1023 (`ring.steer_spread_pct`, own row) | at most 3% | 0.51 % | 0.70 % | 0.67 % |
| vtail rejection at 10 MHz (`ring.vtail_rejection_db`, own row) | at least 26 dB | 43.6 dB | 44.2 dB | 42.7 dB |
| vtail filter corner |  | 66.2 kHz | 61.4 kHz | 73.2 kHz |
| Ring within 1% after an 8 LSB trim step, bypass closed (bench ring_settling, `make ring-settling`) |  | 25 ns | 10 ns | 45 ns |
| The same with the bypass open, extrapolated from the fitted pole (bench ring_settling) |  | 1877 ns | 535 ns | 3776 ns |
| Ring, steering and DAC power at 3.75 GHz |  | 2.27 mW | 1.94 mW | 2.32 mW |
| Trim code of the tdc bench, nominal devices |  | 75 | 39 | 102 |
| 32 C units against 4 ns (`tdc.c32_error_pct`), worst of 8 seeds, each calibrated from the nominal code | at most 3% | 0.89 % | 0.61 % | 0.54 % |
| The same with nominal devices |  | 0.86 % | 0.08 % | 1.48 % |
| Flash line against one C unit (`tdc.flash_error_steps`), worst | at most 1 step | 0.60 steps | 0.84 steps | 0.81 steps |
| Replica clear against a discharged replica (`tdc.replica_clear_error_pct`, own row) | at most 0.3% | 0.015 % | 0.268 % | 0.015 % |
| Seeds whose flash code is not 0 at zero error | 0 | 0 of 8 | 0 of 8 | 0 of 8 |
| Seeds whose flash code is not 0 at 0.4 step late | 0 | 2 of 8 | 0 of 8 | 5 of 8 |
| Seeds whose flash code is not 0 at 0.4 step early | 0 | 1 of 8 | 1 of 8 | 0 of 8 |
| Shortest pulse at the spine end, ring-driven moves both ways at N = 15 and 8 and 8 seeds (`spine.min_pulse_ps`) | at least 106.67 ps | 124.4 ps | 117.2 ps | 126.5 ps |
| Shortest pulse at the spine end, switch bench's resets, requests back, lost reference and start from a source (`switch.min_pulse_ps`, own row) | at least 106.67 ps | 121.0 ps | 122.7 ps | 123.6 ps |
| Spine delay |  | 135.6 ps | 188.8 ps | 99.1 ps |
| Duty at the spine end, nominal devices, N = 15 and N = 8 |  | 49.76, 50.38 % | 48.55, 49.56 % | 49.89, 50.85 % |
| Duty at the spine end over 8 seeds (`spine.duty_pct`, stretch) | 47 to 53% | 47.17 to 50.76 % | 45.04 to 50.13 % | 48.07 to 50.88 % |
| Proportional gain beta, UP and DN, at the lock code (loop bench fit) |  | 0.212, 0.231 | failed | 0.213, 0.247 |
| Integral gain setting from the measured DAC gain |  | 16 | failed | 14 |
| Largest phase error, last 16 cycles, from the lock code and 32 LSB off (`loop.phase_error_ps`) | at most 30 ps | 8.86, 7.80 ps | failed | 10.46, 10.01 ps |
| Cycle at which the logic's detector declared lock, run 32 LSB off |  | 94 | failed | 98 |
| Cycle slips, every run (`loop.cycle_slips`) | 0 | 0 | failed | 0 |
| Drift at zero error at the fitted and the searched code, ten-cycle run without a step (loop bench lock code search) | at most 1.5 ps a cycle at the searched code | 1.03, 0.53 ps a cycle | failed | 4.91, 0.30 ps a cycle |
| Largest error of the step-free ten-cycle run (`loop.step_free_error_ps`, own row) | at most 7.8 ps | 2.18 ps | failed | 1.45 ps |
| 32 C replica inside `loop` against 4 ns, each held measurement after the first reversal of the calibration on the loop level (`loop.calibration_c32_error_pct`, own row), from the whole run of `.ci/run` on commit df1228f | at most 3% | 0.43 to 0.85 % | 0.16 to 0.55 % | 0.16 to 1.68 % |
| Trim codes of the calibration on the loop level, same run |  | 77 76 75 74 75 74 75 | 41 40 39 38 39 38 39 | 104 103 102 101 102 103 102 |
| First correction to the UP and DN steps of 50 ps, ten-cycle runs |  | -11.39, 13.19 ps | failed | -10.14, 14.06 ps |
| First correction over beta times the step, UP and DN (`loop.correction_ratio`, own row) | 0.5 to 1.5 | 1.072, 1.142 | failed | 0.952, 1.138 |
| First correction opposes the step, UP and DN (`loop.correction_sign`) | 1 | 1, 1 | failed | 1, 1 |
| Supply power in lock at 3.75 GHz (`loop.power_mw`) | at most 16 mW at tt | 2.41 mW | failed | 2.47 mW |
| Reference spur at the tile, and the method's floor beside it (`loop.ref_spur_dbc`, stretch) | at most -35 dBc | -53.3, -61.6 dBc | failed | -60.0, -56.9 dBc |
| Model against the settling runs over 60 cycles or more, from the lock code and 32 LSB off (`loop.step_error_pct`) | at most 20% | 9.3, 17.2 % | failed | 10.5, 27.9 % |
| Model's first correction against the ten-cycle runs, UP and DN (`loop.model_correction_error_pct`, own row) | at most 10% | 6.9, 13.1 % | failed | 8.2, 12.4 % |
| Worst DAC carry step over 8 seeds (`dac.carry_step_lsb`, own row) | at most 4 LSB | 10.57 LSB | 12.81 LSB | failed |
| Worst binary mid transition over 8 seeds (`dac.binary_mid_step_lsb`) |  | 3.39 LSB | 3.21 LSB | failed |
| vtail kick at the mid carry, down and up (`dac.vtail_kick_*_uv`) |  | +1.6, -1.6 uV | +1.6, -1.7 uV | failed |
| Ring stack at 3.75 GHz: tail, DAC switch, steering unit, steering switch, rail (ring bench) |  | 181, 13, 120, 61, 339 mV | 150, 18, 115, 78, 322 mV | 223, 10, 128, 45, 340 mV |
| DAC gain at the target code (`ring.dac_gain_khz`) |  | 532 kHz | 373 kHz | 624 kHz |
| Held clear of the clock switch after a reset with the PLL stopped (`switch.held_clear_ns`, own row) | at least 8.5 ns | 11.15 ns | 13.83 ns | 8.70 ns |
| Transistor ring's own lock code at N = 15 (loop bench) |  | 503.8 | failed | 439.3 |

The steering gain is the relative change of frequency with UP held on. The supply power leaves out the logic, which runs as RTL, and the spine, which has its own supply. The spur is measured at the tile from the spine deck's edges, and beside it the method's floor, the same fit at frequencies one and two window cycles either side of the reference, the highest of the four. The ten-cycle runs start at the transistor ring's own lock code, searched with the PFD and steering working at zero error.

## Logic

The logic bench runs `kumex_logic` through d_cosim around the behavioural model at its stated tt parameters (`model::nominal` in `scripts/model.tcl`), in seven runs, each a sequence of cases on one transient where the chip would run them one after another. The figures are from the whole run of `.ci/run` on this tree, where `neighbour_low` and the backstop start from a warm start at 8. Relock is timed from the register write to the lock that lasts.

| Case | Result |
|---|---|
| Reset test in Icarus (`logic.unknown_outputs`) | 0 outputs unknown after reset |
| Cold start at N = 15 | lock at 17.83 us, trim 68, tile on the PLL at 17.85 us |
| Cold start at N = 8 | lock at 17.83 us, tile on the PLL at 17.86 us |
| Changes of N, 15 to 8, 8 to 15, 8 to 9 and 9 to 8 | relock in 0.300 us, tile on the reference and back |
| Writes of N = 3 and N = 16 | refused, `bad_write` set, N and lock kept |
| Reference lost in lock | flag 0.90 periods after the first missing edge, PFD gated and tile on the PLL 50 ps after it, DAC code held, frequency within 0.287% over 2 us |
| Reference lost during an N change | flag 0.90 periods after the first missing edge, DAC code held, frequency within 0.268% over 2 us |
| Calibration that cannot succeed | `cal_fail` at 2.02 us with the trim held at 127, the tile kept on the reference and never on the PLL |
| Change from 8 to 15 under a rising drift (`neighbour_low`) | band 6 loaded in place of the stored 5 at mid code, relock in 0.616 us at code 218 |
| Change from 13 to 8 under a falling drift (`neighbour_high`) | band 19 loaded in place of the stored 20 at mid code, relock in 0.536 us at code 849 |
| Recalibration backstop, after `neighbour_low` | at code 66 the tile moved to the reference at 26.45 us, calibration and band search ran again, and the tile was back on the PLL at 43.80 us at code 473 |
| Warm start at N = 11 from the trim and table read after a cold start at 8 (`restore`) | trim and bands read as the outputs showed, no calibration and no band search, lock at 2.506 us from the table's band 12 and code 403, tile on the PLL at 2.528 us |
| Checks failed (`logic.failures`) and cases run (`logic.cases`) | 0 failed checks in 14 cases |

## Model

The model rows are judged by the model bench, and the figures below come from the whole run of `.ci/run` on commit 4ee366f. There the model bench at tt failed in its jitter group, whose kicked ring run stopped on a time step too small, so its jitter cells read failed and the other figures at tt come from the groups that ended in that run (the note The kicked ring run stopped on a time step too small at tt). The fit is on transistors, at the trim that the fit's own calibration finds and the band of N = 15 there, and everything after it on the model, with the logic's RTL through d_cosim. Bandwidth and peaking come from a phase modulation of the reference at seven frequencies from 2.0 to 15.6 MHz at every N, read by lock-in against the unmodulated run, with an amplitude that gives the TDC about two flash steps of error at each frequency. The integral gain follows the designed steering shares of 13 and 15 units of 50, as software would set it. The relock runs carry all 56 changes of N in three runs of 58 requests, each after a warm start from the trim and table that the cold start run reads through the registers, and each ending in a loss of the reference in lock at N = 8 or 0.3 us into a change to 8 or to 15. The cold start ends in a loss in lock at N = 15, and two more runs stop the reference 100 ns into the second band trial of the searches at N = 8 and N = 15.

| Figure (model) | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|---|
| Trim code of the fit's calibration |  | 75 | 42 | 104 |
| Steering, UP and DN, of the rail current |  | +27.51%, -28.01% | +25.97%, -26.11% | +27.25%, -29.30% |
| DAC gain at the N = 15 lock code, of the tail current a code |  | 197.6 ppm | 142.0 ppm | 227.9 ppm |
| Ring gamma, divider delay |  | 0.821, 39.5 ps | 0.826, 55.3 ps | 0.833, 28.8 ps |
| Flash step, C unit |  | 15.74 ps, 130.0 ps | 15.93 ps, 132.3 ps | 15.44 ps, 128.0 ps |
| vtail filter time constant |  | 2.414 us | 2.692 us | 2.123 us |
| Integral gain setting of the fit |  | 18 | 24 | 16 |
| Closed-loop bandwidth over N, phase modulation (`model.bandwidth_mhz`) | 6 to 12 MHz | 10.58 to 10.86 MHz | 9.76 to 10.25 MHz | 10.69 to 11.10 MHz |
| The same from the loop in discrete time with the fitted gains |  | 10.54 to 10.88 MHz | 9.71 to 10.20 MHz | 10.95 to 11.36 MHz |
| Peaking over N, phase modulation (`model.peaking_db`) | at most 2 dB | 1.38 to 1.46 dB | 1.48 to 1.63 dB | 1.36 to 1.45 dB |
| Peaking from the loop in discrete time with the fitted gains |  | 1.35 to 1.42 dB | 1.50 to 1.62 dB | 1.30 to 1.36 dB |
| Error that the TDC saw, every point |  | 30.6 to 31.7 ps | 31.0 to 32.1 ps | 30.6 to 31.5 ps |
| Share of code-0 cycles, every point |  | 10 to 21% | 10 to 20% | 10 to 25% |
| Cold start to lasting lock at N = 15 |  | 26.55 us | 26.62 us | 26.82 us |
| Warm start to lasting lock at N = 15, relock runs (`model.restore_us`) |  | 2.434 us | 2.442 us | 2.450 us |
| Relock, worst of 58 requests (`model.relock_us`) | at most 2 us | 0.320 us | 0.328 us | 0.324 us |
| Loss flag, six cases (`model.refloss_flag_periods`) | at most 2 periods | 0.72 to 1.23 | 0.71 to 1.21 | 0.67 to 1.34 |
| Frequency held over 2 us after the flag (`model.refloss_drift_pct`) | at most 1% | 0.02 to 0.11% | 0.02 to 0.06% | 0.02 to 0.10% |
| Integrated jitter at N = 15, noise run, estimate (`model.jitter_ps`) | at most 5 ps | failed | 1.17 ps | 3.03 ps |
| Integrated jitter at N = 15, budget at 16 ISF and 24 noise phases and at half that, estimate |  | failed | 1.89, 1.89 ps | 3.22, 3.21 ps |
| Free-running figure of merit of the ring at 1 MHz, estimate |  | failed | -164.8 dBc/Hz | -167.3 dBc/Hz |

The phase modulation's bandwidth and peaking lie within a few percent of the loop in discrete time from the fitted beta, integral gain and a latency of three cycles, whose figures the bench prints beside them. The jitter row is described under Jitter. On the tree before the integral gain followed the designed steering shares, the noise run at ff broke into bursts of a limit cycle while the sigma-delta dithered across the worst DAC carry at the lock code (the jitter estimate's reference, section Results).

## Jitter

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in transient. The ring's impulse sensitivity comes from charge kicks in one transient of the transistor ring, and each source's noise from `.noise` at the cycle's bias points. A Python budget shapes every source by the loop's discrete-time transfer with a linear integral path and integrates from 100 kHz to 125 MHz. The row reads a run of the model at N = 15 with seeded noise sized from the same budget input, through the behavioural TDC and the RTL's integral path, from 5000 fb edges after 2 us of settling. In that run the integral path rests while the error stays inside the flash's dead zone, as in the chip (the jitter estimate's reference, section Noise run). The lines below are the budget's at each corner in the whole run of `.ci/run` on commit 4ee366f, with its total and the noise run's. The tt column failed there with the kicked ring run, and the run of the jitter group at tt after its fix is in the note The kicked ring run stopped on a time step too small at tt.

| Source, ps rms (estimate) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| Integral DAC carry steps, worst of 8 seeds | failed | 1.53 | 3.02 |
| vtail filter | failed | 0.25 | 0.59 |
| TDC quantisation through the integral path | failed | 0.76 | 0.73 |
| Tail | failed | 0.30 | 0.38 |
| Bias | failed | 0.12 | 0.15 |
| Ring, thermal | failed | 0.52 | 0.33 |
| Steering | failed | 0.30 | 0.21 |
| PFD | failed | 0.32 | 0.13 |
| Ring buffer | failed | 0.13 | 0.06 |
| Divider | failed | 0.11 | 0.04 |
| Reference buffer | failed | 0.06 | 0.03 |
| Ring, flicker | failed | 0.02 | 0.01 |
| Budget total, 100 kHz to 125 MHz, with a linear integral path | failed | 1.89 | 3.22 |
| Noise run, 100 kHz to 125 MHz, the row (limit 5 ps) | failed | 1.17 | 3.03 |

## Plots

`doc/plots/ring_tuning.png` shows every band from the lowest to the highest integral code at the three corners, drawn by `scripts/plot_tuning.tcl` from the logs of `signoff sim` runs of the ring bench on this tree, whose figures equal those of the whole run.

![ring bands](plots/ring_tuning.png)

`doc/plots/lock_transient.png` shows the phase error and the integral code of the tt settling run from the lock code with a 100 ps error, drawn by `scripts/plot_lock.tcl` from the loop bench's run folder at tt in the whole run of `.ci/run` on this tree (`make lock` draws it the same way from a run of its own). The integral code rises from 500 to 506 and then toggles between 503 and 504. The error rests near -10 ps, inside the half step around zero where the mid-tread flash reads 0 and the integral path rests.

![lock transient](plots/lock_transient.png)

`doc/plots/phase_noise.png` shows the budget's phase noise by source at tt and N = 15, with the noise run's phase noise in 50 kHz bins, drawn by `scripts/plot_noise.tcl` from the model bench's jitter group at tt in a `signoff sim` run (`make jitter-plot`) on the tree before the integral gain followed the designed steering shares, the model took the divider delay and the vtail filter took its held-off p capacitor. It is an estimate from the ring's impulse sensitivity and device noise.

![phase noise by source](plots/phase_noise.png)

## Open items

Rows not met or not built, with their figures and reasons, stand in `signoff/pending`. The main ones are the flash codes at plus and minus 0.4 step under mismatch, the integral DAC's carry step and its rework, the model's first correction and its agreement with the settling runs 32 LSB off at ff, the held-trim drift over temperature, the doubled wire-load study and the logic's flow.
