# Bias, calibration DAC and two-stage TDC

## Design

Every timing element of the TDC is one cell, `delay_unit`. Its input inverter closes a p switch in series with a long p current source whose gate is `bias_tdc`, and the source charges a ramp node loaded with k C units of ideal capacitance. A low-threshold output inverter (8 p and 32 n fins at 40 nm) senses the ramp, so `out` falls a fixed delay D0 plus k Tu after `in` rises. Its size is set by the flash taps, whose spread under mismatch it halves against 2 and 8 fins, and by the step a short ramp takes against a long one. When `in` falls, an n device of 40 fins clears the ramp, which empties 32 C units to under 0.1 mV in the 2 ns that a replica input stays low. A C unit is 38 fF scaled by cscale, and Tu is the delay that one C unit adds. Because every load in the TDC is a multiple of the same C unit on identical unit devices, the fixed delay D0 cancels in every difference of two units, and one trim sets the flash step and the extension together.

The calibration sets Tu to Tref / 32. `tdc_dac` mirrors the bias current into a sum of a fixed 60 LSB and seven binary branches of 1 to 64 LSB, one LSB being a 28th of the bias current. A branch is on while its `trim` bit is low, so the sum is (187 - trim) LSB and a higher code gives a slower unit. Twice the sum flows in a diode of a quarter of a unit's source geometry, whose gate is `bias_tdc`, so a unit's source carries eight times the sum while its ramp runs. `bias_tdc` has 2 pF to vdd and no filter, so that a trim step reaches the delay units at once. Four times the sum flows in four agreed unit diodes in parallel (pmos_rvt, l=40n, nfin=16), whose gate reaches `vtail` through the vtail filter described below. The ring's tail and the DAC units mirror one agreed unit diode (4 fins) at I_unit, and the fourfold diode gives `vtail` a fourfold transconductance while the filter is bypassed.

The bias cell sums two currents into `ibias`. A beta multiplier in weak inversion (64 and 512 fins of nmos_rvt at 160 nm over 20 kOhm) carries a current close to n kT ln 8 over R, which rises with temperature, and an eighth of it is mirrored out. A second loop forces the gate-source voltage of an nmos_rvt of 16 fins across 100 kOhm, and its follower (nmos_lvt, 64 fins) sinks that current from `ibias`. That voltage falls with temperature by about 0.3 mV/K, so the second share falls. The shares are set so that the ring's tail current at a held trim, after the mirrors of `tdc_dac`, moves by less than 2% from -40 to 125 C at the three process corners, because the mirrors themselves add about 7% over that range. The bias current alone then falls by about 9% from -40 to 125 C. The core keeps its start-up (a weak pull-up, an lvt sense device on the core's n gate and a kick device on its p gate), and the second loop is fed from the core's p mirror, so it starts with the core and has no zero state of its own.

`vtail` is filtered by 100 kOhm from the unit diode and a capacitor from `vtail` to vss. The capacitor is a pmos_sram device (l=20n, nfin=16, m=72000) with its gate at `vtail` and its source, drain and body at vss, so it is held off. The kit's model then gives it only its overlap and fringe capacitance, which hardly moves with bias, corner or temperature and comes to 22 to 26 pF. The corner stays below 85 kHz at every corner and crossing (the oscillator reference, section Results), and below it the resistor's own 41 nV/rtHz reaches every tail gate. The ring's tail, the integral DAC units and, through them, the steering all take their gate voltage from this one node.

An n gate capacitor from `vtail` to vss sits near depletion where `vtail` is low, and gave only 3.3 pF at ss and -40 C. A p capacitor to vdd would let `vtail` follow the supply above the corner, but at 0.43 V across its thin oxide it leaks 30 to 70 times more for the same capacitance. The capacitor's own leakage flows through the resistor, so `vtail` sits 0.3 to 1.3 mV below the unit diode, the most at ff, 125 C and 0.665 V, and the tail current is up to 1.5% above its value with the resistor bypassed. The sram threshold halves that leakage against pmos_rvt.

A transmission gate of 64 nmos_lvt and 64 pmos_lvt fins (l=20n) across the resistor closes while `fast` is high, so that `vtail` follows a trim step with the time constant of the unit diodes and the capacitor rather than that of the filter, 2.2 to 2.9 us. The calibration logic holds `fast` high while the trim moves and for 1 us after. When the bypass opens the tail current moves to its filtered value with the filter's time constant, and the sequencer waits in `FILTER` before the first band search (Kumex logic, section Sequencer).

`bbpd` divides the reference by two and starts the 32 C replica on every second rising edge (`even` rises with the edge and stays high until the falling edge after the next one). The unloaded unit starts on the following edge (`odd`). A cross-coupled NAND pair decides which unit finished first, and a flop captures the result when `odd` falls, before either unit resets. `early` is high when the replica finished first, so the replica needs a higher code. One measurement takes two reference periods, and the replica is cleared in the half period between two measurements.

The flash line has eight taps. Tap j (j = 1 to 8) is a delay unit loaded with 0.25 + 0.1256 j C units, started by the buffered `start`. The stop unit, started by the buffered `stop`, carries 0.811 C units, which places zero phase error half way between tap 4 and tap 5 once the clock inverter and the flop are counted. Its output clocks eight positive-edge flops that sample the taps. A tap is a separate unit rather than a stage of a chain, because a chained stage carries a fixed delay of about 10 ps that no C unit reproduces. The pitch is 1.005 of an eighth of a C unit. It centres the flash span between ss, where the short flash ramps run about 3.5% slower per unit of load than the 32 C replica, and ff, where they run about 3.5% faster. The nine flash units start together and pull `bias_tdc` together, which the replica, running alone, does not, and that kick makes the flash faster at ff than at ss. The stop buffer drives a dummy of seven unit inputs so that it sees the same load as the start buffer. The quarter C unit of base load keeps the first tap out of the region, below about a quarter of a C unit, where charge sharing from the current source makes the ramp non-linear.

In `tdc`, two edge-set latches hold the rising edges of `ref` and `fb`. Each latch is a true single-phase flop whose output rises on its input's rising edge and stays high, whatever the width of the input pulse, until it is cleared. Five extension units of 1, 2, 4, 8 and 16 C units start on the first of the two latched edges while `ext_on` is high, and an unloaded unit starts on the second of them and clocks five flops. Two inverters after that sample clock clear both latches about 20 ps after the sample, which stops every unit, and a latch then waits for the next rising edge of its input. The extension therefore measures with `fb` one ring period wide, leading or lagging by up to half a reference period. The unloaded unit runs with `ext_on` low as well, so the region bits are sampled low every cycle while the extension is off. A separate flop samples `ref` on the rising edge of `fb` for `lead`.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| bias | ibias vdd vss | `ibias` sinks the bias current from the diode in `tdc_dac` |
| tdc_dac | trim[6:0] ibias bias_tdc vtail fast vdd vss | `bias_tdc` and `vtail` are p gate voltages; `fast` high closes the bypass of the vtail filter resistor |
| delay_unit | in out bias vdd vss, parameter k | `out` falls D0 + k Tu after `in` rises |
| flash_line | start stop code[7:0] bias vdd vss | |
| tdc | ref fb ext_on code[7:0] region[4:0] lead bias vdd vss | `bias` takes `bias_tdc` |
| bbpd | ref even odd a b early vdd vss | `even` drives the 32 C replica and `odd` the unloaded unit, whose outputs return on `a` and `b` |

The bbpd ports differ from the block table of the plan, which lists `a b early`. The divider and the two unit inputs have to sit in the same cell as the detector, because the replica must run for more than one reference period and reset before the next measurement.

## Outputs

| Output | Meaning | Sampled | Held until |
|---|---|---|---|
| code[k], k = 0 to 7 | tap k + 1 finished before the stop unit | rising edge of the flash clock, about 140 ps after the rising `fb` edge at tt | the next rising `fb` edge plus 140 ps |
| region[j], j = 0 to 4 | the unit of 2^j C units, started on the first latched edge, finished before the unloaded unit started on the second | about 50 ps after the second of the rising `ref` and `fb` edges at tt | the same time in the next cycle |
| lead | `ref` was already high at the rising `fb` edge | rising `fb` edge | the next rising `fb` edge |
| early | the 32 C replica started on an even reference edge finished before the unloaded unit started on the next edge | falling reference edge after the odd edge | the same edge two periods later |

The thermometer count of `code` less four is the phase error in flash steps, positive when `fb` lags `ref`. Code 0 covers half a step either side of zero error. The region bits form a thermometer of the error's magnitude in C units, and `lead` gives its sign. All region bits read low while `ext_on` is low, because the extension units then stay idle. `lead` read correctly with `fb` 40 ps either side of `ref` at tt, and it is needed only when the flash saturates, beyond about 60 ps. The logic samples every output on the next rising reference edge, one reference period after the edges it describes.

`lead` is taken on the rising `fb` edge, so when the next `fb` edge leads the reference edge that reads the outputs, the logic reads that edge's `lead` with the previous cycle's regions. With an error of constant sign both agree. With `fb` half a period (2 ns) from `ref`, its edge falls on the falling reference edge and `lead` has no defined value.

## Calibration

The calibration logic, `trim_calibration` in `rtl/`, runs on the buffered reference and drives the seven trim bits. A `start` pulse starts it from the present code, which reset sets to the parameter `START_CODE` (64 in the product). It steps the code by one LSB for each fresh `bbpd` decision, up when `early` is high, and reads a decision four reference edges after each step. The detector's divider has a phase that the logic does not know, and its decision reaches the logic two edges after its measurement starts, so a decision read four edges after a step always comes from a measurement that started at least one edge after the step. `done` rises after 16 reversals of the step direction. `fail` rises when the code reaches 0 or 127, where it stays. `fast` closes the bypass of the vtail filter while the code moves and for `SETTLE_CYCLES` reference cycles (250 by default) after `done` or `fail`.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clock` | in | 1 | buffered reference |
| `reset_n` | in | 1 | asynchronous reset, active low |
| `start` | in | 1 | one-cycle pulse, calibrates from the present code |
| `early` | in | 1 | `bbpd` decision |
| `trim` | out | 7 | code to `tdc_dac`, `START_CODE` after reset |
| `fast` | out | 1 | closes the vtail filter bypass |
| `busy` | out | 1 | calibration running |
| `done` | out | 1 | 16 reversals seen |
| `fail` | out | 1 | the code reached 0 or 127 |

| Parameter | Default | Meaning |
|---|---|---|
| `SETTLE_CYCLES` | 250 | reference cycles that `fast` stays high after `done` or `fail` |
| `START_CODE` | 64 | code that reset loads into `trim` |

`bias_tdc` settles with a time constant of about 25 ns after a step of the code, longer than the four edges between decisions. At tt the code therefore swings one LSB either side of its centre (66, 67, 68, 67, 66) and reverses once every two steps, so 16 reversals take about 0.5 us after the code first arrives. The 16th reversal falls at one end of the swing, and the step that goes with it leaves the code at the centre.

`trim::calibrate` in `scripts/trim.tcl` runs the calibration as the chip runs it, in one transient: bias, `tdc_dac`, `bbpd`, the replica and the unloaded unit from a 250 MHz reference through 200 Ω with 20 ps edges, with `trim_calibration` co-simulated through d_cosim and Icarus (`trim_cosim` packs its ports into one input and one output vector). Reset is released at 2.1 ns and `start` is sampled on the reference edge at 20.1 ns. The run pauses when `done` or `fail` rises, and goes on for 14 ns after `done`. A calibration that ends in `fail`, or is not done within 100 decisions, is an error. The logic starts from 64, as in the product, unless `trim::calibrate` is given another start code, which `trim_cosim` passes to `START_CODE` when the logic is compiled. `trim::calibrate` returns the code, the start code, the number of decisions and the run's figures. The decisions are counted as the steps of trim bit 0 after `start` in the table that the run writes, since every decision steps the code by one, and a count that cannot step the code from its start to where it ended is an error.

Under some mismatch seeds the summed bias gives the calibration deck no operating point by gmin or source stepping. Such a run is repeated once from rest, with every node at 0 V and the supply on, as at power-up. The bias starts itself within the 18 ns before the logic's `start`, and a run from rest that also fails is an error.

A run that stops with a time step too small is repeated on the next rung of a ladder of largest steps: 50 ps, 50 ps with the band, 20 ps with the band, 5 ps and 2 ps. The band bounds the step to 10 ps while the output of the replica, or of the second replica, lies between 0.5% and 99.5% of the supply. At tt and ff the plain 50 ps rung stops within its first few nanoseconds in an output transition of the replica, and the note on the calibration's early stop gives the cause and the runs.

The run can also time the clear, and the TDC bench has it do so on the nominal devices. A second 32 C replica, on the same `bias_tdc`, is held discharged until `done` and then started through a gate on the next rising `even` edge, with the same drive and load as the replica in `bbpd`. `replica_clear_error_pct` is the difference between the two replicas' delays on that edge, as a share of Tref. `c32_error_pct` is the distance of the replica delay less the unloaded delay from 4 ns, on the same edge. A run that does not time the clear takes the same edge, the first rising `even` after `even` has fallen once after `done`. The second replica's start pulls `bias_tdc` as well, so the replica ran 15 ps faster beside it at ss (4.031 against 4.047 ns at code 36).

## Results

The TDC bench, `benches/tdc.tcl`, runs the calibration of the previous section and then, at the converged code, the calibration circuit with the TDC beside it on one transient of consecutive reference cycles. `fb` comes from its own source through 200 Ω as pulses one ring period (267 ps) wide, one for each reference edge. The flash run holds `ext_on` low and moves `fb` by 0, 0, +0.4 and -0.4 of a 15.625 ps step. The decoded flash code of each cycle is read at the next rising reference edge as `zero_code`, `code_plus_0p4` and `code_minus_0p4`. The replica's second measurement in that run, from the cleared state, gives Tu, and `flash_error_steps` is the distance of the span from tap 1 to tap 8, scaled by 8/7, from Tu in eighths of Tu. `c32_error_pct` is taken in the calibration's own transient on the edge after `done`.

The nominal devices calibrate first, from 64 as the chip does, and time the clear. Each mismatch seed (1 to 8) then calibrates from the code that the nominal devices reached in the same run, on a copy of the netlist in which every device draws its own `delvtrand` from the seed, and runs the flash run at its own code. The seeds do not time the clear, because a second replica would differ from the running one by its own offsets. The seeds and the extension run go side by side as tasks of `spice::parallel` in one process, with up to `spice::jobs [spice::cores]` ngspice runs at once, a number that the bench prints as `pool_jobs`. Each seed passes its own copy of the netlist and of the corner header, which sets its seed, to the calibration and flash decks, and prints each figure once, with its start code as `trim_start_code` and its number of decisions as `calibration_decisions`. The nominal calibration prints `trim_code_nominal`, `trim_start_code_nominal`, `calibration_decisions_nominal`, `c32_error_nominal_pct`, `replica_clear_error_pct` and `calibration_ns_nominal`. The extension runs on the nominal devices at the nominal code: `ext_on` high and `fb` 0.5, 1 and 2 ns late and then early on one transient, each case read at the next reference edge. A region error counts the region bits that differ from the thermometer of the error in C units. The bit whose threshold the case sits on (4, 8 and 16 Tu) is left out, and so is the sign at 2 ns. The bench prints the CPU seconds of its calibrations, seed flash runs and extension run from the runner's process accounting, their sum and its wall time (`calibration_cpu_s`, `flash_cpu_s`, `extension_cpu_s`, `tdc_cpu_s`, `tdc_wall_s`).

No row reads the flash run on the nominal devices, so it runs outside CI. `make tdc-nominal` runs the bench with `KUMEX_TDC_STUDY=nominal` at each corner of `TDC_NOMINAL_CORNERS` (the three by default) in turn, which runs the nominal calibration and the nominal flash run and prints `flash_error_nominal_steps`, `zero_code_nominal`, `code_plus_0p4_nominal` and `code_minus_0p4_nominal` beside the calibration's figures. Every figure of each corner, and any failure with the end of its log, goes to `build/tdc-nominal/results.md`. Any other value of `KUMEX_TDC_STUDY` fails the bench.

The figures below are from `KUMEX_JOBS=2 signoff sim signoff/kumex.toml tdc --corner CORNER` at each corner on the schematic netlists (transistors), with the output inverter and flash pitch described above. The corners ran one after the other on a machine shared with other work, two runs of the bench at a time. The nominal flash error is from `make tdc-nominal TDC_NOMINAL_CORNERS=tt_0p70v_25c` with `KUMEX_JOBS=2`, which was run at tt only.

| Figure | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| trim code, nominal, from 64 | 75 | 39 | 102 |
| trim code, by seed, from the nominal code | 77, 73, 69, 61, 64, 57, 68, 85 | 40, 43, 34, 25, 28, 21, 34, 51 | 106, 100, 95, 86, 92, 91, 96, 110 |
| decisions, nominal | 43 | 57 | 70 |
| decisions, by seed | 34, 20, 38, 46, 43, 36, 39, 42 | 33, 20, 53, 46, 43, 50, 37, 44 | 36, 18, 23, 32, 42, 43, 22, 40 |
| calibration time from start to done, nominal | 690 ns | 914 ns | 1122 ns |
| c32_error_pct, nominal | 0.86 | 0.08 | 1.48 |
| c32_error_pct, by seed | 0.41, 0.19, 0.43, 0.09, 0.65, 0.01, 0.89, 0.01 | 0.10, 0.37, 0.61, 0.27, 0.23, 0.09, 0.50, 0.14 | 0.31, 0.05, 0.18, 0.53, 0.54, 0.21, 0.45, 0.42 |
| flash_error_steps, nominal | 0.01 | not run | not run |
| flash_error_steps, by seed | 0.05, 0.28, 0.47, 0.60, 0.07, 0.05, 0.18, 0.39 | 0.30, 0.57, 0.14, 0.84, 0.17, 0.19, 0.16, 0.66 | 0.37, 0.04, 0.81, 0.43, 0.33, 0.34, 0.54, 0.16 |
| replica_clear_error_pct, nominal | 0.015 | 0.268 | 0.014 |
| zero_code, by seed | 0 at every seed | 0 at every seed | 0 at every seed |
| code_plus_0p4, by seed | 1, 0, 0, 0, 0, 0, 1, 0 | 0 at every seed | 1, 1, 1, 0, 0, 1, 1, 0 |
| code_minus_0p4, by seed | 0, 0, 0, 0, -1, 0, 0, 0 | 0, 0, 0, 0, -1, 0, 0, 0 | 0 at every seed |
| region thermometer, fb 0.5, 1 and 2 ns late | 00011, 00111, 11111 | 00011, 00111, 01111 | 00111, 01111, 11111 |
| region thermometer, fb 0.5, 1 and 2 ns early | 00011, 00111, 01111 | 00011, 00111, 01111 | 00011, 00111, 01111 |
| lead, fb 0.5 and 1 ns late, then early | 1, 1, 0, 0 | 1, 1, 0, 0 | 1, 1, 0, 0 |
| CPU seconds: calibrations, flash runs, extension run | 1124, 463, 145 | 913, 348, 108 | 1078, 447, 166 |
| CPU seconds in all | 1731 | 1369 | 1691 |
| wall time, two runs at once | 1037 s | 811 s | 999 s |

`c32_error_pct` is taken 14 ns after `done`, within the 25 ns in which `bias_tdc` settles after a step, so it depends on the last steps of the swing. A seed that reaches the same code from another start can read up to 0.8 points apart, and the note on the seeds' start code gives the runs.

Every region thermometer meets its expected bits. At ff, and at tt with `fb` 2 ns late, the bit on the threshold reads set with `fb` late, and it reads clear with `fb` early.

The flash's zero moves by more than 0.1 step with mismatch, so the code at plus or minus 0.4 step reads one step off at some seeds: three of eight seeds at tt, one of eight at ss and five of eight at ff. The code at zero error reads 0 at every seed of every corner.

A calibration costs about 4 to 6 ns of simulated time a CPU second at a 50 ps limit and 4 to 5 ns at 20 ps. In the runs above every calibration at ff stopped at 50 ps within its first 30 ns and ran at 20 ps, every calibration at ss ran through at 50 ps, and at tt seeds 1, 4 and 5 ran through at 50 ps while the nominal devices and the other seeds stopped there and ran at 20 ps. The note on the calibration's cost gives the tolerances and limits. Since those runs a calibration that stops at 50 ps goes on at 50 ps with the band before 20 ps.

At the crossings of the specification the trim reaches 4 ns with ss devices and fast passives (code 123), but not with ss devices cold, ff devices hot at low supply, or ff devices with slow passives. These three cases are open, and the note on the crossing range gives the measured figures.

The agreed unit diode cannot carry the 50 uA first aimed for. At ss and 125 C it needs 0.666 V across it for 50 uA, more than the supply, so I_unit is near 13 uA, and a tail carries n times I_unit on 4n fins as agreed.

## Device count

| Cell | Devices of its own | With its children |
|---|---|---|
| bias | 11 | 11 |
| tdc_dac | 27 | 27 |
| delay_unit | 7 | 7 |
| flash_line | 84 | 147 |
| tdc | 96 | 285 |
| bbpd | 51 | 51 |

The calibration path of bias, `tdc_dac`, `bbpd`, the replica and the unloaded unit holds 103 devices.
