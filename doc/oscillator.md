# Ring oscillator, steering and integral DAC

## Design

The oscillator is a three-stage inverter ring on a starved rail. A pmos_rvt tail at vtail and the integral DAC feed one node, `ring_top`. The steering cell divides the current of that node by device ratio between the ring's rail, `rail`, and a dummy branch. The inverters run from `rail` to vss, and each stage node carries a fixed capacitor and a `cap_bank`. The ring's current, and so its frequency, is a fixed share of the tail and DAC current together, and a PFD pulse moves that share.

The divider in `steering` is 62 equal units of pmos_slvt (l=40n, 16 fins) with their sources on `ring_top` and one common gate. One diode-connected unit sets the gate through a diode-connected nmos_slvt to vss, so that every unit carries 1/62 of the feed current as long as it stays in saturation. Each unit's drain reaches the rail or the dummy node through a pmos_slvt switch. Every unit group has its own switch so that all units see the same drop.

| Group | Units | Drain while idle | Drain while its pulse is high |
|---|---|---|---|
| main | 35 | rail | rail |
| up | 13 | dummy | rail (up high) |
| down | 15 | rail | dummy (dn high) |
| gate diode | 1 | its own gate | its own gate |

The ring takes 50 units while idle, 63 while UP is high and 35 while DN is high, so that UP adds 13/50 = 0.26 of the ring current and DN removes 15/50 = 0.30. A removed unit takes less current than an added one gives, so the down group is the larger, and at ss the two pulses then move nearly the same share of the rail current. Equal shares keep the PFD's reset pulses, one UP and one DN every cycle, from adding a net current that the loop would balance with a standing phase error. With 11 units each way beta fell to 0.16 at ss and the bandwidth below 6 MHz (`doc/notes/model-bandwidth-ss.md`). The DAC current passes through the same divider, so that the steered share is the same fraction at every DAC code, band and N. The total unit count never changes when a pulse switches, so that the tail and DAC see the same load on `ring_top`. The dummy node is held about 50 mV under the rail by a diode-connected nmos_lvt of 512 fins, so that the steered units stay in saturation on either side.

The tail is 1024 fins of pmos_rvt at l=40n, 256 times the unit diode of tdc_dac. The ring devices are nmos_lvt and pmos_lvt at l=40n with 2000 fins each. At 3.75 GHz at tt the rail sits at 0.34 V and `ring_top` at 0.51 V, so that the divider and its switches take 0.18 V and the tail 0.19 V. The lvt devices give the ring its speed at that rail, and the large area at twice minimum length keeps flicker low.

Each stage node has a fixed 185 fF. `cap_bank` switches five binary capacitors of 36 fF to 576 fF to vss through nmos_lvt switches of 16 fins for each 36 fF. A high band bit adds capacitance, so band 0 is the fastest band and band 31 the slowest.

`integral_dac` has 31 unary units of 32 LSB, each eight pmos_rvt fins at vtail behind a pmos_lvt switch, and a binary part of 1 to 16 LSB. The binary part is made of an always-on 32 LSB source and nmos sinks at l=160n mirrored from four pmos_rvt fins. A sink takes its weight from `ring_top` while its `binary_n` bit is high, so that the DAC delivers code plus one LSB. The unary part is 248 fins against the tail's 1024, so that full scale is about 25% of the tail current by device ratio.

`ring_buffer` couples the ring's last stage through 10 fF into an inverter that a 200 kOhm resistor biases at its own trip point. A second inverter drives the divider and the clock switch at full swing.

## Ports

| Cell | Ports |
|---|---|
| ring | vtail ring_top rail band[4:0] out vdd vss |
| steering | up upb dn dnb ring_top rail vdd vss |
| integral_dac | unary_n[30:0] binary_n[4:0] vtail ring_top vdd vss |
| cap_bank | node band[4:0] vss |
| ring_buffer | in out vdd vss |

`ring` and `steering` differ from the agreed port lists, as described in steering-ports. `up` and `dn` are high for the length of the PFD pulse, and `upb` and `dnb` are their complements. Each of the four drives the gates of 160 fins of pmos_slvt at l=20n. `out` is the last stage node and swings from vss to the rail, so that only `ring_buffer` may load it.

## Device counts

| Cell | Devices |
|---|---|
| ring | 7, and 15 in its three cap_bank instances |
| cap_bank | 5 |
| steering | 11 |
| integral_dac | 75 |
| ring_buffer | 4 |

## Bench

`benches/ring.tcl` finds the trim with `trim::calibrate`, the calibration logic stepping on consecutive bbpd decisions in one transient, and builds the corner's bias and tdc_dac at that code, the ring with its three banks, steering, integral_dac, ring_buffer and the divider at N = 15 as the buffer's load. Band and DAC codes are full-swing levels that change every 2.5 ns, and each window is measured over its last 1.7 ns. Two transients sweep all 32 bands at code 0 and at code 1023. At the band whose range is centred nearest 3.75 GHz, three further transients at codes 0, 512 and 1023 hold the nominal point, UP, DN and a code step of 256 LSB in turn. The step goes up from codes 0 and 512 and down from 1023. Gamma is the ratio of the logarithms of frequency and ring current over the code step, where the ring current is the ring's own ground current averaged over whole periods. The steering gain is half the frequency difference between UP and DN, as a percentage of the nominal frequency. Power is measured at that band with the DAC code interpolated to 3.75 GHz, and the same run gives the mean voltages of the stack from vdd to the ring's ground. The DAC gain at that code is interpolated between the slopes of the three code steps, each taken at the middle of its step. The vtail rejection is the loss at `vtail` at 10 MHz against its loss at 1 kHz, in an .ac run driven by a small current at `ibias`, and the filter corner is where that loss is 3 dB below its value at 1 kHz.

No row reads the trim step, so it runs outside CI as the bench `ring_settling` (`benches/ring_settling.tcl`, `make ring-settling`), which repeats the calibration and band sweep above and writes its figures, failures included, to `build/ring-settling/CORNER.txt`. The trim step runs the ring at the same band and code with the trim at the calibrated code less 8 LSB, then steps every changed trim bit with a 20 ps edge at 20 ns, as the calibration's last steps move it. One transient has `fast` low throughout. In the other `fast` rises with the trim step and stays high to the end of the run at 120 ns, because the logic holds it for 1 us after the trim stops, so the reopening of the bypass is not in this run. The final frequency comes from a third transient held at the calibrated trim from its operating point. The frequency is read in consecutive 5 ns windows from the step, and the settling time is the end of the last window more than 1% from the final frequency. Where the run ends outside 1%, a single pole is fitted to the logarithm of the error over the second half of the windows and the time is extrapolated from it. The three transients share one time step limit, and are run again together at 2 ps if any one needs it.

| Figure | Meaning |
|---|---|
| fmin_ghz | band 31 at code 0 |
| fmax_ghz | band 0 at code 1023 |
| overlap_mhz | least of band k+1 at code 1023 less band k at code 0 |
| gamma_low, gamma_mid, gamma_high | dln f / dln I at codes 0, 512 and 1023 |
| steer_low_pct, steer_mid_pct, steer_high_pct | steering gain at the same codes |
| steer_spread_pct | largest less smallest steering gain, as a share of their mean |
| vtail_rejection_db | loss of the vtail filter at 10 MHz |
| vtail_corner_khz | frequency at which that loss reaches 3 dB |
| settle_step_lsb, settle_step_pct | trim step and the frequency change it gives |
| settle_tolerance_pct | band around the final frequency that counts as settled |
| settle_bypass_ns | settling time with the bypass closed |
| settle_filtered_ns | settling time with the bypass open |
| settle_bypass_extrapolated, settle_filtered_extrapolated | 1 where the time is extrapolated from a fitted pole |
| settle_filtered_tau_ns | time constant of the fitted pole, where one is fitted |
| ring_power_mw | supply of ring, steering and DAC at 3.75 GHz |
| stack_tail_mv | vdd less `ring_top` in the power run |
| stack_dac_switch_mv | drain of DAC unit 0 less `ring_top` in the power run |
| stack_steering_unit_mv, stack_steering_switch_mv | drops across the steering cell's main units and their switch in the power run |
| stack_rail_mv | `rail` in the power run |
| target_code | DAC code of the power run |
| dac_gain_khz, dac_gain_ppm | frequency change for one LSB at target_code, in kHz and as a share of 3.75 GHz |
| buffer_power_mw | supply of ring_buffer at 3.75 GHz |
| trim_code | the trim that the bench used |

## Results

Figures of `signoff sim signoff/kumex.toml ring` at each corner, on the schematics, with the corner's bias, tdc_dac and divider as transistors. The tt run found its trim with `trim::search`, the successive approximation that preceded `trim::calibrate`, and the ss and ff runs with `trim::calibrate`.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| trim_code | 74 | 36 | 102 |
| fmin_ghz | 1.440 | 1.355 | 1.499 |
| fmax_ghz | 5.568 | 5.193 | 5.601 |
| overlap_mhz | 199.6 | 113.3 | 253.9 |
| gamma_low | 0.800 | 0.766 | 0.815 |
| gamma_mid | 0.807 | 0.771 | 0.803 |
| gamma_high | 0.808 | 0.809 | 0.821 |
| steer_low_pct | 17.65 | 16.14 | 18.24 |
| steer_mid_pct | 17.62 | 16.08 | 18.18 |
| steer_high_pct | 17.60 | 16.03 | 18.14 |
| steer_spread_pct | 0.28 | 0.64 | 0.59 |
| settle_step_pct | -3.72 | -1.68 | -6.14 |
| settle_bypass_ns | 25 | 10 | 45 |
| settle_filtered_ns, extrapolated | 1455 | 396 | 2774 |
| settle_filtered_tau_ns | 1078 | 758 | 1476 |
| ring_power_mw | 2.330 | 2.010 | 2.385 |
| buffer_power_mw | 0.0072 | 0.0073 | 0.0087 |
| CPU minutes | 22.7 | 33.3 | 34.6 |

The bench ran one deck at a time in these runs (`KUMEX_JOBS=1`), so its wall time was about its CPU time. The trim step of 8 LSB moves the ring by the settle_step_pct shown, and with the bypass closed the ring is within 1% of its final frequency 25 ns after the step at tt. With the bypass open it is extrapolated to need 1.46 us at tt, from a fitted pole of 1.08 us. At ss the same step moves the ring by only 1.7%, so it settles within 10 ns with the bypass and 0.4 us without it. Every band, rejection and spread figure meets its row at the three corners. The table leaves out the vtail filter, whose capacitor has changed since these runs (below), and its settle rows come from the filter before that change.

### vtail filter

The filter of `tdc_dac` (the TDC reference, section Design) was run with the ring bench at the three corners and at the four crossings of `make crossings`, one bench at a time with `KUMEX_JOBS=1 signoff sim signoff/kumex.toml ring --corner CORNER` and the crossing's `--at` settings. Every figure is from transistors. The time constant is that of a single pole at the corner.

| Corner or crossing | `--at` | trim_code | vtail_rejection_db | vtail_corner_khz | Time constant |
|---|---|---|---|---|---|
| tt_0p70v_25c | | 75 | 43.57 | 66.16 | 2.41 us |
| ss_0p665v_125c | | 39 | 44.22 | 61.44 | 2.59 us |
| ff_0p735v_m40c | | 102 | 42.70 | 73.19 | 2.17 us |
| ss cold | temp=-40 | 32 | 44.18 | 61.68 | 2.58 us |
| ff hot, low supply | vdd=0.665, temp=125 | 111 | 42.76 | 72.68 | 2.19 us |
| ss, fast passives | rscale=0.85, cscale=0.9 | 107 | 41.69 | 82.23 | 1.94 us |
| ff, slow passives | rscale=1.15, cscale=1.1 | 42 | 45.28 | 54.38 | 2.93 us |

The corner lies below 100 kHz at every corner and crossing. Its spread comes from rscale and from the kit's corners of the capacitor, and the longest time constant sets the sequencer's wait in `FILTER` (Kumex logic, section Numbers and their rules). With the n gate capacitor before, the same bench gave the corner at 110.6 kHz at tt, 157.4 kHz at ss, 78.7 kHz at ff and 421.7 kHz at ss cold. At tt the bench on the tree before the change gave every other figure within 0.5% or its last printed digit of the run above, except the steering spread, which rose from 0.47 to 0.51%. Its CPU was 343 s before and 337 s after.

Noise and jitter were not simulated. No mismatch run was made for the DAC or the steering ratio.
