# Kumex datasheet

Kumex multiplies a 250 MHz reference by an integer N of 8 to 15 and delivers 2.0 to 3.75 GHz at the end of a four-level clock spine. A current-starved three-stage ring runs at the output frequency. Its current is set by a tail mirrored from the calibrated bias, a segmented integral DAC and 32 coarse bands of switched capacitance. The PFD drives steering that moves 0.22 of the whole ring current for the length of each pulse, so the proportional gain per reference cycle is a device ratio times the ring's gamma. A two-stage TDC, a mid-tread flash line beside an exponential extension, feeds the integral path in the logic, which drives the DAC through a first-order sigma-delta. One calibration sets the shared bias so that a replica of 32 C units equals the reference period, which ties the TDC and the ring's tail current to the reference.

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
| steering | up upb dn dnb ring_top rail vdd vss | divides the tail and DAC current between the ring's rail and a dummy by device ratio, 0.22 of it moved by each pulse |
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

All figures are from the last whole run of `.ci/run`, on transistors. The loop bench's settling run has the oscillator and divider behavioural and fitted at the corner, and its transistor run has every block but the spine on transistors. Mismatch figures are the worst of 8 fixed seeds.

| Figure | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|---|
| Trim code found by bisection on the bbpd | | 67 | 74 | 69 |
| Lowest band at code 0 (`ring.fmin_ghz`) | at most 2.0 GHz | 1.416 GHz | 1.319 GHz | 1.501 GHz |
| Highest band at code 1023 (`ring.fmax_ghz`) | at least 3.75 GHz | 5.488 GHz | 5.093 GHz | 5.606 GHz |
| Least overlap of adjacent bands (`ring.overlap_mhz`) | at least 1 MHz | 198.5 MHz | 115.7 MHz | 255.4 MHz |
| Ring gamma at code low, mid, high | | 0.792, 0.790, 0.805 | 0.779, 0.776, 0.791 | 0.815, 0.807, 0.818 |
| Steering gain at code low, mid, high | | 17.40, 17.34, 17.28% | 16.01, 15.96, 15.89% | 18.16, 18.06, 18.00% |
| Steering gain spread over the codes | | 0.71% | 0.71% | 0.87% |
| vtail rejection at 10 MHz | | 36.8 dB | 38.0 dB | 35.5 dB |
| Ring, steering and DAC power at 3.75 GHz | | 2.18 mW | 2.00 mW | 2.37 mW |
| 32 C units against 4 ns (`tdc.c32_error_pct`) | at most 3% | 0.98% | 0.75% | 0.87% |
| Flash line against one C unit (`tdc.flash_error_steps`) | at most 1 step | 0.42 | 0.69 | 0.76 |
| Flash code at zero error and at plus and minus 0.4 step | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Shortest pulse at the spine end (`spine.min_pulse_ps`) | at least 106.67 ps | 121.2 ps | 120.0 ps | 123.5 ps |
| Spine delay | | 135.4 ps | 188.4 ps | 99.0 ps |
| Duty at the spine end, nominal | | 50.15% | 49.22% | 49.89% |
| Duty at the spine end (`spine.duty_pct`, stretch) | 47 to 53% | 51.53% | 47.29% | 50.89% |
| Largest phase error, last 16 cycles (`loop.phase_error_ps`) | at most 30 ps | 6.24 ps | 9.07 ps | 8.86 ps |
| Cycle slips, both runs (`loop.cycle_slips`) | 0 | 0 | 0 | 0 |
| First correction opposes the step (`loop.correction_sign`) | 1 | 1 | 1 | 1 |
| Supply power in lock at 3.75 GHz (`loop.power_mw`) | at most 16 mW at tt | 2.35 mW | 2.17 mW | 2.55 mW |
| Model against transistors on a 50 ps step (`loop.step_error_pct`) | at most 20% | 7.4% | 5.7% | 3.8% |
| Worst DAC carry step (`dac.carry_step_lsb`, own row) | at most 4 LSB | 10.5 LSB | 11.8 LSB | 14.4 LSB |
| The same step as time per reference cycle | | 7.2 ps | 7.8 ps | 10.0 ps |

The steering gain is the relative change of frequency with UP held on, and it varies by less than 0.9% of its mean over the DAC's range at every corner, because steering divides the tail and DAC current together. The supply power leaves out the logic, which runs as RTL, and the spine, which has its own supply. The DAC carry row is not met. A carry sets one unary unit against the binary part and its mirror, so their mismatch appears as the step. It stands in `signoff/pending`.

## Plots

`doc/plots/ring_tuning.png` shows every band from the lowest to the highest integral code at the three corners. It is drawn by `scripts/plot_tuning.tcl` from the ring bench's logs (`make tuning`).

![ring bands](plots/ring_tuning.png)

`doc/plots/lock_transient.png` shows the phase error and the integral code of the tt settling run from a 100 ps error. It is drawn by `scripts/plot_lock.tcl` from the loop bench's run folder (`make lock`). The settling run ends with a static error of about 6 ps, inside the half step around zero where the mid-tread flash reads 0 and the integral path rests.

![lock transient](plots/lock_transient.png)

## Not yet measured

Jitter and phase noise, bandwidth and peaking, relock after a change of N, reference loss, the reference spur and the logic's sequencer are not built yet, and their rows stand in `signoff/pending`. Random jitter, when it comes, is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in transient.
