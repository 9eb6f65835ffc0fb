# Kumex

Kumex is a hybrid clock-multiplying PLL for a compute tile on the ASAP7 FinFET kit. It multiplies a 250 MHz reference by an integer N of 8 to 15 to give 2.0 to 3.75 GHz, and carries the result through a glitch-free clock switch and a four-level buffered spine to the tile. The proportional path is analog and the integral path is digital. For the length of each PFD pulse, steering moves a fixed share of the ring's own current, so the loop bandwidth follows the reference rather than N, the band or the integral code. A two-stage TDC measures the same phase error for the integral path, and one calibration of a shared bias ties the TDC and the ring's tail current to the reference period.

This is a pre-layout design on predictive models. Resistors and capacitors are ideal and spread by the corner parameters `rscale` and `cscale`, every local net carries `cwire`, and the spine segments carry `rspine` and `cspine`.

## Block diagram

```
ref_in -> ref_buffer -+-> pfd --up/dn--> steering ----+                      +-> clock_switch -> spine_buffer x4 -> clk_tile
                      |                               v                      |        ^ ref
                      |     bias -> tdc_dac -vtail-> ring (cap_bank) --------+-> ring_buffer
                      |                 |            ^ integral_dac          |
                      +-> tdc (flash_line, delay_unit) <---- fb ---- divider (div23 x3) <--+
                      |        | code, region, lead                                        |
                      +-> loop logic (decoder, accumulator, sigma-delta, DAC encoder) -----+
                      +-> bbpd (calibration of tdc_dac against a 32 C replica)
```

## Results

Every figure below is from the last whole run of `.ci/run` (`signoff run signoff/kumex.toml`) at the three corners, and the worst corner is given. Transistors means the schematic netlists of the leaf cells with the kit's BSIM-CMG models. In the loop bench's settling run the oscillator and divider are behavioural, fitted to transistor runs at the same corner, and every other block is transistors. Per-corner figures are in the datasheet (`doc/datasheet.md`).

| Row | Limit | Figure, worst corner | Run | Source |
|---|---|---|---|---|
| band_low | at most 2.0 GHz | 1.501 GHz, ff | ring bench | transistors |
| band_high | at least 3.75 GHz | 5.093 GHz, ss | ring bench | transistors |
| band_overlap | at least 1 MHz | 115.7 MHz, ss | ring bench | transistors |
| tdc_range | at most 3% | 0.98%, tt, worst of 8 seeds | tdc bench | transistors |
| tdc_flash | at most 1 step | 0.76 step, ff, worst of 8 seeds | tdc bench | transistors |
| switch_pulse | at least 106.67 ps | 120.0 ps, ss | spine bench | transistors |
| lock_typical | at most 30 ps | 6.24 ps, tt | loop bench, settling run | transistors, oscillator and divider fitted |
| lock_every_corner | at most 30 ps | 9.07 ps, ss | loop bench, settling run | transistors, oscillator and divider fitted |
| lock_count | 0 cycles | 0 at every corner | loop bench, both runs | transistors, oscillator and divider fitted in the settling run |
| lock_sign | 1 | 1 at every corner | loop bench, transistor run | transistors |
| power | at most 16 mW at tt | 2.35 mW, tt | loop bench, transistor run | transistors, spine and logic excluded |
| model_agreement | at most 20% | 7.4%, tt | loop bench, model and transistor runs | model and transistors |
| duty (stretch) | 47 to 53% | 47.29%, ss, worst of 8 seeds | spine bench | transistors |
| dac_carry (own row) | at most 4 LSB | 14.4 LSB, ff, worst of 8 seeds, unmet | dac bench | transistors |
| ref_spur (stretch) | at most -35 dBc | not measured | | |
| relock, bandwidth, peaking, jitter, refloss_flag, refloss_hold | | not built yet | | |
| logic_bench, logic_cases, logic_reset, flow rows | | not built yet | | |

The power figure leaves out the logic, which runs as RTL through ngspice's d_cosim, and the spine, which has its own supply. Rows not met or not built, with their reasons, stand in `signoff/pending`. `dac_carry` is a row of the project's own: at a unary carry of the integral DAC, one unary unit is set against the binary part and its mirror, and mismatch makes that step up to 14 LSB where 1 is meant.

## Sign-off

The project is judged by `signoff`, a command installed on every machine of the project and tested on its own. It reads `signoff/kumex.toml`, which includes the locked limits `signoff/kumex.limits.toml`, runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. The last whole run ended SIGNOFF OPEN, which means that every row it failed stands on the pending list. Every row that is not yet met or not yet built stands in `signoff/pending` with its reason, and CI prints that list before it runs `signoff`.

## Getting started

Two commands set up and run a fresh machine from the repository's root:

| Command | What it does |
|---|---|
| `make lock` | builds the netlists, the oscillator model and the logic, runs the loop bench at the typical corner and writes the lock transient to `doc/plots/lock_transient.png` |
| `make test` | builds everything and runs the project's own tests (`tclsh tests/run.tcl`) |

`.ci/run` runs `make test` and then `signoff run signoff/kumex.toml` whole. The tools it needs are ngspice 45 with OSDI and XSPICE, xschem, OpenVAF, Icarus Verilog, Verilator, Yosys, tclsh 8.6, gnuplot (installed by the Makefile from Debian's `gnuplot-nox` when missing) and `signoff`. One bench at one corner runs with `signoff sim signoff/kumex.toml BENCH --corner tt_0p70v_25c`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the FinFET symbols in `cells/devices/` |
| `spice/` | hand-written SPICE levels above the leaf cells |
| `model/` | the Verilog-A oscillator and the behavioural blocks of the loop model |
| `rtl/` | the loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | the command benches that `signoff` runs |
| `scripts/` | the netlist step, the ngspice runner, waveform measurements, the trim search and plots |
| `tests/` | the project's own tests, with their inputs in `tests/cases/` |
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
| cap_bank | 5 | tdc | 72, 261 with its flash line and delay units |
| integral_dac | 75 | bbpd | 51 |
| bias | 8 | clock_switch | 166 |
| tdc_dac | 22 | spine_buffer | 4 |
| ring_buffer | 4 | | |

The loop bench's transistor deck holds 726 FinFETs, every block of the PLL but the spine. Its settling deck holds 333, with the oscillator and divider behavioural.

## Run time

The last whole run of `.ci/run` took 28.0 minutes on 8 cores and 108 CPU minutes, builds and tests included. The table gives the CPU minutes of each bench at each corner in that run, summed over the bench's own processes and its ngspice runs, which were sampled every half second.

| Bench | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| ring | 7.0 | 7.2 | 7.0 |
| tdc | 5.8 | 5.9 | 5.9 |
| spine | 3.3 | 3.2 | 2.7 |
| loop | 14.9 | 15.0 | 22.0 |
| dac | 2.4 | 1.7 | 2.2 |

`make lock` alone takes about 13 CPU minutes. The drift study (`make drift`) and the tuning plot (`make tuning`) run outside CI.
