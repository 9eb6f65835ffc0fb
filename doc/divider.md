# Feedback divider

## Design

The divider is a chain of three `div23` cells in the modular 2/3 arrangement. The first cell takes the ring buffer's clock, each cell clocks the next with its own output, and each cell's modulus output is the modulus input of the cell before it. The last cell's modulus input is tied high. Once per output period every cell divides by 3 instead of 2 if its program bit is set, which gives an output period of N = 8 + 4 p[2] + 2 p[1] + p[0] input periods, so that p[2:0] = N - 8 covers 8 to 15.

Each `div23` holds two TSPC flip-flops on its own clock. The toggle flip-flop holds the state Q and the end-of-cycle flip-flop holds M. On every rising clock edge the cell loads

| State | Next value |
|---|---|
| Q | NOT (Q OR (M AND p)) |
| M | Q AND modin |

`out` is Q and clocks the next cell on its rising edge, and `modout` is M. The toggle flip-flop computes on the complement signals, so its stored node is the inverted state, and the inverter that restores Q also drives the next cell's clock. The modulus output is registered rather than formed by a gate, so that no combinational path from the later cells reaches fb.

The first cell's modout is high for exactly one input period in every output period and rises one clock-to-output delay after an input clock edge. Two inverters buffer it as `fb` for the PFD, the TDC and the logic.

## Program retiming

Three TSPC flip-flops clocked by the rising edge of the first cell's modout sample p[2:0] and give each cell its bit in complement form. Every cell uses its bit between one and four input periods after that edge, so a new program takes effect with the output period that starts at the fb edge that sampled it, and no period of an intermediate ratio occurs. The program must be stable around the rising fb edge. The logic changes p on the falling fb edge, a whole output period less one input period away from the sampling edge.

The retimed value must reach the first cell's toggle stage within one input period of the fb edge. This is the critical path of the divider, and it still meets timing at 9 GHz at ss (see Results).

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | ring buffer output, up to 5 GHz |
| p[2:0] | in | program, N - 8, full-swing levels |
| fb | out | divided clock, high for one input period |
| vdd, vss | supply | |

`div23` has the ports clk, modin, p_n, modout, out, vdd and vss. Its program input is active low (`p_n`), because the retiming flip-flop's output is already inverted and the toggle stage needs the complement. The cell is used only inside `divider`.

## Devices

| Cell | Devices |
|---|---|
| div23 | 28 |
| divider, own devices | 31 |
| divider, with three div23 | 115 |

Every device is rvt at minimum length with two fins, except the fb output inverter of six fins. No lvt device was needed for 5 GHz at ss.

## Results

The scratch bench drives the clock from a pulse source through 200 ohm with 20 ps edges into a `ref_buffer` and loads fb with a `pfd` input, an inverter of 8 nmos and 8 pmos fins and 1 fF. The program steps through N = 8, 15, 9, 14, 10, 13, 11, 12, 8, 11, changing at times that are not aligned to any clock edge, and every output period is compared with the programmed sequence. All figures are from transistor runs with the schematic netlist.

Every run below gives the programmed ratio in every output period, and each of the nine changes of N takes effect at one period boundary with no period of an intermediate ratio.

| Corner | Clock | Clock to fb delay | fb high time |
|---|---|---|---|
| tt_0p70v_25c | 1.5 GHz | 39.6 to 41.8 ps | 672 ps |
| tt_0p70v_25c | 3.75 GHz | 39.6 to 41.8 ps | 271 ps |
| tt_0p70v_25c | 5 GHz | 39.5 to 41.8 ps | 205 ps |
| ss_0p665v_125c | 1.0 GHz | 55.7 to 58.8 ps | 1007 ps |
| ss_0p665v_125c | 1.5 GHz | 55.7 to 58.8 ps | 674 ps |
| ss_0p665v_125c | 5 GHz | 55.6 to 58.8 ps | 207 ps |
| ss_0p665v_125c | 7 GHz | 55.6 to 58.8 ps | 150 ps |
| ss_0p665v_125c | 9 GHz | 55.6 to 58.8 ps | 118 ps |
| ff_0p735v_m40c | 1.5 GHz | 29.2 to 30.9 ps | 670 ps |
| ff_0p735v_m40c | 5 GHz | 29.2 to 30.9 ps | 203 ps |

The clock to fb delay is measured from the divider's clock input to fb at half supply. It varies by about 3 ps from period to period within a run and does not change with the clock rate.

## Limits of use

The cells are dynamic. A toggle or end-of-cycle output holds its level on its own capacitance while its clock is low, which lasts up to five input periods in the last cell. The p retiming outputs hold for N - 1 input periods, 9.3 ns at N = 15 and 1.5 GHz. The lowest clock rate checked at the hot corner is given under Results.

The dynamic nodes have no DC path while the clock is stopped, so a DC operating point of a deck with the divider is poorly conditioned (see divider-operating-point).
