# Kumex

Kumex is a hybrid clock-multiplying PLL for a compute tile on the ASAP7 FinFET kit. It multiplies a 250 MHz reference by an integer N of 8 to 15 to give 2.0 to 3.75 GHz, and carries the result through a glitch-free clock switch and a four-level buffered spine to the tile. The proportional path is analog and the integral path is digital. For the length of each PFD pulse, steering moves a fixed share of the ring's own current, so the loop bandwidth follows the reference rather than N, the band or the integral code. A two-stage TDC measures the same phase error for the integral path, and one calibration of a shared bias ties the TDC and the ring's tail current to the reference period. Logic clocked at the reference calibrates, searches a band for every N, locks, changes N, detects a lost reference and drives the clock switch. After a reset it can also start warm from a trim and a table of bands and codes that software read from an earlier cold start and writes back through the registers.

This is a pre-layout design on predictive models. Resistors and capacitors are ideal and spread by the corner parameters `rscale` and `cscale`, every local net carries `cwire`, and the spine segments carry `rspine` and `cspine`.

## Block diagram

```
ref_in -> ref_buffer -+-> pfd --up/dn--> steering ----+                      +-> clock_switch -> spine_buffer x4 -> clk_tile
                      |                               v                      |        ^ ref
                      |     bias -> tdc_dac -vtail-> ring (cap_bank) --------+-> ring_buffer
                      |                 |            ^ integral_dac          |
                      +-> tdc (flash_line, delay_unit) <---- fb ---- divider (div23 x3) <--+
                      |        | code, region, lead                                        |
                      +-> kumex_logic: calibration, band search, sequencer, lock, ---------+
                      |   integral datapath, loss detector, switch handshake, registers
                      +-> bbpd (calibration of tdc_dac against a 32 C replica)
```

## Results

The figures come from the whole run of `.ci/run` on commit 4ee366f (`signoff run signoff/kumex.toml`, described in the design note The whole run's time), and the worst corner is given. That run ended SIGNOFF FAIL, because three bench corners stopped: the model bench at tt in its jitter group, the loop bench at ss in its lock code search and the dac bench at ff at an operating point. Those corners give no figure here, and the tree since holds fixes for the first two that no whole run has tried yet. The row loop_calibration is newer than that run, and its figure comes from the whole run of `.ci/run` on commit df1228f (Run time), which ended SIGNOFF OPEN. The trim-step settling, the nominal flash line and the nominal DAC steps feed no row and run as make targets outside CI. Transistors means the schematic netlists of the leaf cells with the kit's BSIM-CMG models. In the loop bench's settling runs the ring's inverters and cap banks, the ring buffer and the divider are one behavioural block at the ring's rail, fitted to transistor runs at the same corner, and every other block is transistors. The spine bench drives the ring buffer from the transistor ring, and the switch bench drives it from a source. The model bench fits the behavioural model to transistor runs of the blocks at the corner and then runs the model with the logic's RTL. Per-corner figures are in the datasheet (`doc/datasheet.md`).

| Row | Limit | Figure, worst corner | Run | Source |
|---|---|---|---|---|
| band_low | at most 2.0 GHz | 1.457 GHz, ff | ring bench | transistors |
| band_high | at least 3.75 GHz | 5.009 GHz, ss | ring bench | transistors |
| band_overlap | at least 1 MHz | 105.6 MHz, ss | ring bench | transistors |
| tdc_range | at most 3% | 0.89 %, tt | tdc bench, 8 seeds | transistors |
| tdc_flash | at most 1 step | 0.84 step, ss | tdc bench, 8 seeds | transistors |
| switch_pulse | at least 106.67 ps | 117.2 ps, ss | spine bench, driven by the transistor ring, moves both ways at N = 15 and 8 and 8 seeds | transistors |
| switch_held_clear (own row) | at least 8.5 ns | 8.70 ns, ff | switch bench, start run | transistors |
| switch_case_pulse (own row) | at least 106.67 ps | 121.0 ps, tt | switch bench, resets, requests back, lost reference and start, pll input from a source | transistors |
| lock_typical | at most 30 ps | 8.86 ps, tt | loop bench, both settling runs | transistors, ring and divider fitted |
| lock_every_corner | at most 30 ps | 10.46 ps, ff; ss failed | loop bench, both settling runs | transistors, ring and divider fitted |
| lock_count | 0 cycles | 0 at tt and ff | loop bench, every run | transistors |
| lock_sign | 1 | 1 for the UP and DN steps at tt and ff | loop bench, ten-cycle runs | transistors |
| lock_correction (own row) | 0.5 to 1.5 | 0.952 (ff, UP) to 1.142 (tt, DN) | loop bench, ten-cycle runs | transistors |
| lock_step_free (own row) | at most 7.8 ps | 2.18 ps, tt | loop bench, ten-cycle run without a step | transistors |
| loop_calibration (own row) | at most 3% | 1.68 %, ff | loop bench, calibration on the level `loop` from two codes above the trim, every held measurement after the first reversal, whole run of df1228f | transistors |
| power | at most 16 mW at tt | 2.41 mW, tt | loop bench, ten-cycle run | transistors, spine and logic excluded |
| model_agreement | at most 20% | 27.9 %, ff, unmet | loop bench, the model bench's model against both settling runs | model and transistors |
| model_correction (own row) | at most 10% | 13.1 %, tt, unmet | loop bench, the model bench's model against the ten-cycle runs | model and transistors |
| duty (stretch) | 47 to 53% | 45.04 % (ss), unmet, to 50.88 % (ff) | spine bench, driven by the transistor ring, 8 seeds | transistors |
| ref_spur (stretch) | at most -35 dBc | -53.3 dBc at the tile, tt, floor -61.6 dBc | loop bench, ten-cycle run and the spine deck | transistors |
| dac_carry (own row) | at most 4 LSB | 12.81 LSB, ss, unmet; ff failed | dac bench, 8 seeds | transistors |
| vtail_rejection (own row) | at least 26 dB | 42.7 dB, ff | ring bench | transistors |
| steer_spread (own row) | at most 3% | 0.70 %, ss | ring bench | transistors |
| replica_clear (own row) | at most 0.3% | 0.268 %, ss | tdc bench, calibration run | transistors |
| flash_zero_code (own row) | 0 | 0 at every seed | tdc bench, 8 seeds | transistors |
| flash_code_plus_0p4 (own row) | 0 | 2 of 8 seeds off at tt, 5 of 8 at ff, unmet | tdc bench, 8 seeds | transistors |
| flash_code_minus_0p4 (own row) | 0 | 1 of 8 seeds off at tt and at ss, unmet | tdc bench, 8 seeds | transistors |
| extension_region_*, extension_sign_* (own rows) | 0 | 0 at every case | tdc bench, fb 0.5, 1 and 2 ns either way | transistors |
| logic_bench | 0 failures | 0 | logic bench, 14 cases | RTL around the model |
| logic_cases | at least 6 | 14 | logic bench | RTL around the model |
| logic_reset | 0 unknown outputs | 0 | logic bench, reset test | RTL in Icarus |
| relock | at most 2 us | 0.328 us, ss | model bench, 58 requests | model |
| bandwidth | 6 to 12 MHz | 9.76 MHz (ss) to 11.10 MHz (ff) | model bench, phase modulation at seven frequencies at every N | model |
| peaking | at most 2 dB | 1.63 dB, ss | model bench, phase modulation | model |
| jitter | at most 5 ps | 3.03 ps, ff, estimate; tt failed | model bench, noise run at N = 15 | estimate from ISF and device noise, through the model |
| refloss_flag | at most 2 periods | 1.34 periods, ff | model bench, six loss cases | model |
| refloss_hold | at most 1% | 0.11%, tt | model bench, six loss cases | model |
| flow rows | | not built yet | | |

The power figure leaves out the logic, which runs as RTL through ngspice's d_cosim, and the spine, which has its own supply. Rows not met or not built, with their reasons, stand in `signoff/pending`.

## Sign-off

The project is judged by `signoff`, a command installed on every machine of the project and tested on its own. It reads `signoff/kumex.toml`, which includes the locked limits `signoff/kumex.limits.toml`, runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Every row that is not yet met or not yet built stands in `signoff/pending` with its reason, and CI prints that list before it runs `signoff`. Three faults are planted in copies of the project by `signoff` itself. Two are aimed at a short bench whose row they move and run in every whole run. `loss_limit_halving` in the logic is caught by the logic bench, and `switch_enable_clear` in the clock switch by the switch bench's `switch_held_clear` row. The third, `steering_share_fins` in the steering cell, moves the model bench's `peaking` row. It reruns the whole model bench at three corners, so it runs only with `--release`. The layout fault stands in `signoff/pending` with its reason.

## Getting started

Two commands set up and run a fresh machine from the repository's root:

| Command | What it does |
|---|---|
| `make lock` | builds the netlists, the oscillator model and the logic, runs the loop bench at the typical corner and writes the lock transient to `doc/plots/lock_transient.png` |
| `make test` | builds everything and runs the project's own tests (`tclsh tests/run.tcl`) |

`.ci/run` runs `make test` and then `signoff run signoff/kumex.toml` whole. The tools it needs are ngspice 45 with OSDI and XSPICE, xschem, OpenVAF, Icarus Verilog, Verilator, Yosys, tclsh 8.6, python3 (standard library only, for the jitter budget), gnuplot (installed by the Makefile from Debian's `gnuplot-nox` when missing) and `signoff`. One bench at one corner runs with `signoff sim signoff/kumex.toml BENCH --corner tt_0p70v_25c`.

Longer runs, and benches whose decks feed no row, are make targets outside CI. Each writes what it ran, failures included, under `build/`.

| Target | Run |
|---|---|
| `make model-study` | the model bench at the three corners, as CI runs it |
| `make noise` | the jitter study bench at `CORNER`, with its budget plot in `build/noise` |
| `make jitter-crossing` | the model bench's fit, phase response and jitter at the slow-cold crossing |
| `make jitter-plot` | the model bench's jitter at tt, and the phase noise plot `doc/plots/phase_noise.png` |
| `make drift` | the ring's held-trim drift over temperature at the corners and crossings |
| `make crossings` | the ring, tdc and spine benches at the crossings of the specification's ranges |
| `make lock-across-n` | the loop bench at N = 8 and N = 15 at the three corners, with its results in `build/lock-across-n/results.md` |
| `make tuning` | the ring bench at the three corners, and the tuning plot |
| `make ring-settling` | the ring's settling after a trim step with and without the vtail bypass, at the three corners |
| `make tdc-nominal` | the flash line's codes and step error on the nominal devices, at the three corners |
| `make dac-nominal` | the integral DAC's carry and mid steps on the nominal devices, at the three corners |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the FinFET symbols in `cells/devices/` |
| `spice/` | hand-written SPICE levels above the leaf cells |
| `model/` | the Verilog-A oscillator and the behavioural blocks of the model |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrappers |
| `benches/` | the command benches that `signoff` runs |
| `scripts/` | the netlist step, the ngspice runner, the calibration, fits, the model library, the jitter estimate, waveform measurements and plots |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, block references and the design failure notes in `doc/notes/` |

## Device count

Every FinFET costs CPU in the closed-loop transistor run, so the cells are drawn with as few devices as their function allows and multiples are written as `m` or `nfin`.

| Cell | FinFETs | Cell | FinFETs |
|---|---|---|---|
| ref_buffer | 4 | div23 | 28 |
| pfd | 38 | divider | 31, 115 with its div23 cells |
| steering | 11 | flash_line | 84, 147 with its delay units |
| ring | 7, 22 with its cap_bank cells | delay_unit | 7 |
| cap_bank | 5 | tdc | 96, 285 with its flash line and delay units |
| integral_dac | 75 | bbpd | 51 |
| bias | 11 | clock_switch | 181 |
| tdc_dac | 27 | spine_buffer | 4 |
| ring_buffer | 4 | | |

The level `loop` holds 838 FinFETs, with the calibration detector, its 32 C replica and its unloaded unit, and the top level `kumex` holds 866 with the spine. The loop bench's settling decks hold 452 FinFETs, with the ring's inverters and cap banks, the ring buffer and the divider as the current-controlled oscillator at the rail. The bias cell now has 11 devices and tdc_dac 27.

## Run time

The whole run of `.ci/run` on commit df1228f took 91.0 minutes (5461 s) on 8 cores, on a clean clone at a path that holds capital letters and with an empty HOME, and ended SIGNOFF OPEN with exit 0. Every row that failed stands in `signoff/pending`, among them `dac_carry` at ff, where the dac bench stopped at an operating point of seed 1. `make test` passed 1035 tests. The spec check took 4844 s, and the fault check took 484 s and caught both of its faults. The project's budget is 45 minutes and its aim 30, so this run misses the budget by 46 minutes. The machine ran slower than in the earlier whole runs. The ring, tdc and spine benches, which no change since the run of 4ee366f touched, took 1.9 to 2.4 times their CPU of that run. The loop bench's calibration on the loop level added 10.7, 10.0 and 16.1 CPU minutes at tt, ss and ff.

`signoff` runs up to eight bench corners at once, in the order of the rows. Each bench's pool may take every core, and the runner starts a run only while the machine runs fewer ngspice processes than it has cores, keeping the last free core for a bench with no run going.

The table gives each bench's wall time and CPU minutes at each corner in that run, from the figures `bench_wall_s` and `bench_cpu_s` that every bench prints last. The dac bench at ff stopped before printing them, and its cells are empty. The CPU is the bench process's own account of itself and every child that it reaped, so it holds every ngspice run, retries included. The limit is the bench's `minutes` times `patience` 2. The longest bench at each corner by wall time is in bold. The bench corners that printed their CPU took 563 CPU minutes in the spec check, and the faults 45.

| Bench | Limit (min) | tt_0p70v_25c wall, CPU (min) | ss_0p665v_125c wall, CPU (min) | ff_0p735v_m40c wall, CPU (min) |
|---|---|---|---|---|
| loop | 160 | **49.1, 54.4** | **50.1, 84.0** | **46.7, 72.3** |
| tdc | 140 | 34.0, 33.2 | 29.0, 29.8 | 40.3, 39.5 |
| model | 90 | 41.3, 42.9 | 36.3, 35.1 | 35.0, 34.2 |
| ring | 120 | 13.9, 13.9 | 14.3, 14.4 | 15.4, 14.8 |
| spine | 80 | 11.7, 11.4 | 11.3, 11.1 | 13.0, 12.9 |
| dac | 60 | 9.1, 8.7 | 8.9, 8.4 |  |
| switch | 40 | 6.8, 6.7 | 6.0, 6.5 | 7.0, 6.9 |
| logic | 90 | 22.8, 22.1 |  |  |
| switch, under the fault `switch_enable_clear` | 40 | 4.6, 5.9 | 4.4, 5.5 | 3.6, 4.6 |
| logic, under the fault `loss_limit_halving` | 90 | 7.2, 23.0 |  |  |

The three loop bench corners started 28 to 36 minutes into the run, once the ring, tdc, model and spine benches before them in the order of the rows had freed their places, and ended 77 to 82 minutes in. The faults run after the spec check, each on a patched copy of the project and side by side: `loss_limit_halving` reruns the logic bench and `switch_enable_clear` the switch bench at the three corners. The earlier whole runs, and what each change did to the time, are in the design note The whole run's time.
