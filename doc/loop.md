# Closed loop and loop bench

The closed loop is the level `loop` in `spice/loop.sp`. It joins the reference buffer, PFD, steering, ring with its cap banks, integral DAC, ring buffer, divider, bias, TDC DAC, TDC and clock switch, and brings out every control of the logic as a port. The logic itself is the RTL in `rtl/`, run through d_cosim from the bench. `spice/kumex.sp` adds the four-level spine after the clock switch.

A settle from preset codes takes about 300 ns, which on the whole transistor deck would cost well over the 30 minutes a corner that CI allows. The loop bench `benches/loop.tcl` therefore uses the two-run form. Both runs are at N = 15 (3.75 GHz) and drive the reference through 200 ohm with 20 ps edges.

## Behavioural blocks

| File | Level | Contents |
|---|---|---|
| `model/oscillator.va` | `oscillator_model` | Ring, steering, integral DAC and divider in one module. It integrates the divided phase from f(code, UP, DN) and draws only the fb edge, so the time step is limited only near each predicted edge. |
| `model/oscillator.sp` | `oscillator_behavioural` | The module with the DAC code rebuilt from the logic's active-low controls, and UP and DN delayed by the divider delay in the event domain |
| `model/pfd.sp` | `pfd_behavioural` | Tri-state PFD in XSPICE gates with a 30 ps reset delay, same ports as `pfd` |
| `model/tdc.sp` | `tdc_behavioural` | Flash line and extension in XSPICE buffers and flip-flops, mid-tread, same ports as `tdc` |
| `model/loop_model.sp` | `loop_model` | The closed loop with all three behavioural blocks |
| `spice/loop.sp` | `loop_settling` | The settling run's loop: `oscillator_behavioural` in place of steering, ring, integral DAC, ring buffer and divider |

The oscillator's frequency is fcenter + slope x + curvature x^2 with x the DAC code less code_center, multiplied by 1 + steer_up u - steer_dn d, where u and d are UP and DN as fractions of the supply. The phase is held until `start`, and the first divided edge crosses mid supply 10 ps after `first_edge`.

## Bench

The bench runs these steps at the corner that signoff gives.

| Step | Run | Blocks |
|---|---|---|
| Trim | `trim::search` on bbpd | bias, tdc_dac, delay_unit, bbpd (transistors) |
| Band search | frequency at mid code, bisection over the 32 bands | bias, tdc_dac, steering, ring, cap_bank, integral_dac, ring_buffer, divider (transistors) |
| Fit | frequency at five codes around the lock code, with UP held and with DN held at the lock code, divider delay | as the band search |
| Settling run | 75 reference cycles from the preset band, DAC and trim codes with the fb edge 100 ps late | oscillator and divider behavioural, ref_buffer, pfd, bias, tdc_dac, tdc with flash_line and delay units as transistors, logic through d_cosim |
| Free-running run | 11.5 ns with the PFD gated, to place the fb edge | every block as transistors |
| Transistor run | ten reference cycles from the settled code, the first reference edge 50 ps ahead of the fb edge | every block as transistors, clock switch selecting the PLL, logic through d_cosim |
| Transistor run without the step | the same, the first reference edge on the fb edge | as the transistor run |
| Model run | the same ten cycles with and without the step | `loop_model`, its oscillator scaled to the free-running frequency of the transistors, logic through d_cosim |

The transistor run starts in lock without any source inside the loop. Up to the first reference edge of the transistor run, the ring and divider follow the same trajectory as in the free-running run, because the PFD is gated, the DAC code is held and the supply is ideal. The reference of the transistor run is delayed so that its first edge reaches the PFD 50 ps before the fb edge that the free-running run found. The first correction is the fb edge that follows, less the same edge of the free-running run. The response to the step is the phase error of the transistor run less that of the run without the step, which removes the small frequency offset that the settled code has on transistors. The model's response is found the same way and compared cycle by cycle.

At the start of both runs the logic is reset and loads the preset through a burst of five clock pulses on its own clock input, and the DAC controls hold the preset from the operating point until the logic drives it. The PFD's `gate` holds UP and DN off until just before the first reference edge.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| phase_error_ps | settling | largest \|fb - ref\| at the PFD inputs over the last 16 reference cycles |
| cycle_slips | settling and transistor | fb edges less reference edges over each run, the larger in magnitude |
| correction_sign | transistor | 1 when the first correction opposes the step |
| power_mw | transistor | supply power over the ten cycles, spine and logic excluded |
| settle_cpu_s | settling | CPU time of the settling run and its probe |
| transistor_cpu_s | transistor | CPU time of the free-running run and the transistor runs with and without the step |
| step_error_pct | model and transistor | largest difference of the response to the step over the ten cycles, as a share of the 50 ps step |

The settling run leaves `lock_transient.dat` in the run folder, with the phase error and the DAC code at every reference edge. `make lock` runs the bench at tt and plots it with `scripts/plot_lock.tcl` into `doc/plots/lock_transient.png`.

## Results

The tt column is `signoff sim signoff/kumex.toml loop --corner tt_0p70v_25c`. The ss and ff columns are the same command run outside signoff with a header of the same form and the same cell netlists. All runs are on the schematic netlists (transistors), with the oscillator and divider behavioural in the settling run.

| Figure or step | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| trim code | 67 | 74 | 69 |
| preset band, lock code | 5, 390.7 | 5, 757.0 | 6, 563.8 |
| DAC gain at the lock code | 561 kHz a code | 366 kHz a code | 616 kHz a code |
| steering with UP, with DN held | +17.8%, -17.1% | +16.5%, -15.5% | +18.2%, -18.1% |
| divider delay | 39.4 ps | 55.0 ps | 28.8 ps |
| phase_error_ps (settling) | 6.24 | 9.00 | 8.94 |
| cycle_slips (both runs) | 0 | 0 | 0 |
| correction_sign (transistor) | 1 | 1 | 1 |
| power_mw (transistor) | 2.35 | 2.17 | 2.55 |
| step_error_pct (model and transistor) | 7.4 | 6.4 | 14.9 |
| settle_cpu_s | 224 | 232 | 422 |
| transistor_cpu_s | 331 | 313 | 467 |

The fit takes 14 runs of 257 devices (62 s of CPU at tt, 91 s at ss and 119 s at ff). The settling deck holds 333 devices and the transistor decks 726. At ff every deck needs a 3 ps step limit, and the transistor runs with a pulse reference stopped at a reference corner at 23.05 ns even at 2 ps. The ff columns of the transistor and model runs come from those runs repeated with smooth reference edges at 3 ps, which the bench now falls back to, after the settling run of the same bench.

The DAC gain measured at the lock code is below the 732 kHz a code that the plan's gamma of 0.8 and a quarter of the ring current over 1024 codes give, by 23% at tt and 50% at ss, so the integral gain of the logic is that much below the plan at those corners.
