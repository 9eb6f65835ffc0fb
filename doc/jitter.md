# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the loop's random jitter is not simulated. It is estimated from two kinds of simulation at the corner: the impulse sensitivity function (ISF) of the ring, measured with small charge kicks in one transient of the transistor ring, and the noise currents of the devices at the cycle's bias points, from `.noise` with the nodes held. A short budget script combines them through the loop's discrete-time transfer functions. Every figure in this document is such an estimate, and none is the jitter of a noiseless run.

## Method

### Ring sensitivity

One transient holds the ring at the corner as the chip runs it: bias and `tdc_dac` at the trim found by the calibration, the ring with its cap banks at the band and DAC code nearest N fref, steering idle, the integral DAC, the ring buffer and the divider at N as the buffer's load. The reference reaches the reference buffer through 200 ohm with 20 ps edges, and the PFD runs on the reference and the divider's fb, with a second steering cell as its load. The time step is at most a two-hundredth of the ring period.

The ring settles from its operating point within 1.3 ns. From 2.5 ring periods later, 32 triangular charge kicks of 2 ps are injected, one every 3 ring periods plus its stated fraction of the cycle, node by node in the order of the table.

| Node | Kicks | Charge |
|---|---|---|
| stage1 | 8, at phases k/8 | 2 fC |
| stage1 | 4, at phases k/4 | 4 fC, for linearity |
| stage2, out | 8 each, at phases k/8 | 2 fC |
| rail | 4, at phases k/4 | 2 fC |

The period for the kick times comes from the band search's run, and the phases are fractions of it from an unknown start. Each kick's real phase is read after the run from the last rising crossing of `out` at half its swing. Every crossing of the three stage nodes, rising and falling, that lies more than one period after a kick and before the next one is used. Across each kick, the crossings on both sides are fitted with one local period and an offset for each node and direction, and the kick's delay Δt is the mean change of offset. The ISF of the node at that phase is h = Δt / Δq in s/C, negative where a kick of positive charge advances the edges. The local period follows the slow drift of the free-running ring as vtail settles (see the note on the period drift). The delay of the large kick that falls where the small kicks' ISF is largest, over that ISF times its charge, is printed as `isf_linearity`.

### Device noise

At twelve equal phases of a clean cycle before the first kick, the voltages of stage1, stage2, out and the rail are read from the same run. A second deck holds these four nodes at each phase in turn, with bias, `tdc_dac`, tail, integral DAC and idle steering free, and runs `.noise` (sparse solver) from 1 kHz to 4 GHz four times, once with each held node's current as the output through a unit transresistance. Each device's contribution gives its noise current into that node. The ring's inverters and bank switches are read at their stage node. The tail, DAC units, steering, `tdc_dac` (the filter resistor, the filter capacitor and the bias mirror) and the bias cell are read at the rail.

Each device's spectrum S(f) is split into a white part S_w, its value at 4 GHz, and a low part S_l(f) = S(f) - S_w. For the ring's devices these are reported as thermal and flicker. For the devices behind the vtail filter the low part also holds their filtered white noise.

For the reference buffer, the PFD's UP and DN set paths, the divider's output path and the ring buffer, each node of the edge path is held, together with every other node of its block, at the voltages of its crossing in the last 4.5 ns of the kicked run. `.noise` gives the node's noise current. Its charging current I is the held node's device current, or the node's own capacitors times its slope at the crossing where that is larger. With every node held, a capacitor between two moving nodes carries none of the edge's current, and the ring buffer's input is driven through its coupling capacitor alone.

### Budget

`scripts/jitter.py` turns these into phase noise by source. For a current source into node X, with a return node Y where it has one (the rail for the ring's pMOS devices), the sensitivity is h = h_X - h_Y, interpolated at the twelve phases φ_j. The rate of change of the edge time x has the spectrum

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

It finds the trim with the calibration (`trim::calibrate` where it exists, else `trim::search`), and the band and code by short runs at a 4 ps step limit (3 ps and then 2 ps where a run stalls), runs the kicked transient, the two kinds of noise deck and the carry sweep, writes `budget.json` and `phase_noise.dat` in `dir`, and returns a dictionary with `jitter_ps`, one `NAME_ps` for each source, and `trim_code`, `band`, `dac_code`, `ring_ghz`, `isf_linearity`, `carry_step_lsb` and the largest ISF magnitude of each node.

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

The noise study bench (`signoff sim signoff/kumex.toml noise --corner CORNER`, a study outside CI that no row reads) calls the estimate with the design-point loop of beta 0.18, rho 0.0070, latency 3, gamma 0.8 and g = 0.25 / 1024, at N = 15 and then N = 8, and prints every figure with the prefix `n15_` or `n8_` and the CPU seconds of each call. `make noise` runs it at `CORNER` and plots the N = 15 phase noise by source into `doc/plots/phase_noise.png` with `scripts/plot_noise.tcl`.

## What is not counted

The supply is ideal. The reference source ahead of the reference buffer is ideal. The PFD's reset path, which ends UP and DN together, and the internal nodes of the divider's first cell ahead of its modulus output are not counted. The TDC's own device noise is not counted, only its quantisation. The TDC quantisation is taken as white, although in lock the mid-tread flash reads mostly zero and the resting error is deterministic (design review, L15). The ISF is sampled at 8 phases for each stage node and 4 for the rail, and linear interpolation between them sets the sensitivity at the noise phases. The device capacitances of an edge node are not counted in its charging current, which makes each edge line an upper bound.

## Results

The table gives the figures of `signoff sim signoff/kumex.toml noise --corner CORNER` at each corner, on the schematic netlists (transistors) with the vtail filter of 90 kOhm and its MOS capacitor, through the budget at the design-point loop. Each is an estimate from the ISF and device noise. At N = 8 the run takes the trim and the carry step of the run at N = 15.

RESULTS_TABLE

The total is largest at ff, 4.0 ps at both N, against the specification's 5 ps. The largest line is the integral DAC's carry, which assumes that the lock code dithers across the worst carry over the eight seeds (15.6 LSB at ff), and falls in proportion to the step for a lock code away from a carry. Next come the vtail filter, where the 90 kOhm resistor, the MOS capacitor and the bias mirror's input device contribute about equally, the TDC's quantisation through the integral path and the bias cell. The ring's own devices give less than 0.5 ps, because the loop suppresses the ring's noise below its bandwidth, where the ring's flicker lies. The ring buffer's line is larger at N = 8, where its input's edge is slower. `doc/plots/phase_noise.png` shows the phase noise by source at tt, N = 15.

Two runs at tt, N = 15, with the kicks at slightly different phases, gave lines within about 10% of each other (vtail 1.22 and 1.38 ps, ring thermal 0.41 and 0.46 ps), which is the repeatability of the ISF sampling. The large kicks gave 0.98 to 1.16 of the small kicks' ISF at the ISF's peak. The run does not separate the kick's nonlinearity from the error of interpolating the small kicks' ISF to the large kick's phase, so 2 fC is linear within about 16% by this check.

The estimate's CPU time at tt, N = 15, was about 40 s for the calibration, 80 s for the band search, 260 s for the kicked run, 36 s for the held ring's noise, 4 s for the edges, 15 s for the eight carry sweeps and 7 s for the budget. A caller that passes its own trim, band and code saves the first two.
