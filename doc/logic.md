# Loop logic

The loop logic is the part of the digital integral path that acts while the loop runs. It samples the TDC on every rising edge of the buffered reference, decodes a signed phase error in flash steps, adds the error times the integral gain to a 16-bit accumulator, dithers the six fraction bits with a first-order sigma-delta and drives the segmented integral DAC. Every register has an asynchronous reset from `rst_n`, which is asserted at once and released on the second rising clock edge after `rst_n` goes high.

| Module | Function |
|---|---|
| `tdc_decoder` | Samples `code`, `region` and `lead`, decodes the phase error and flags a saturated flash |
| `extension_enable` | Switches the TDC extension off and on from runs of flash saturation |
| `integral_accumulator` | Adds the error times the gain each cycle, saturating at both ends, and loads a preset |
| `sigma_delta` | Adds the carry of the fraction to the integer part |
| `dac_encoder` | Registers the 10-bit code as the active-low unary and binary controls |
| `loop_logic` | Top of the above, with the reset synchroniser |
| `loop_cosim` | Wrapper with one input and one output vector for d_cosim |

The compile order is in `rtl/files.txt`.

## Ports of loop_logic

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `clock` | in | 1 | Buffered reference, 250 MHz |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `code` | in | 8 | Flash thermometer of the TDC |
| `region` | in | 5 | Extension units passed |
| `lead` | in | 1 | High when the reference edge came first |
| `load` | in | 1 | Loads `preset` and `preset_residue` on a rising edge, synchronous to `clock` |
| `preset` | in | 16 | Whole accumulator loaded by `load`, 10 integer and 6 fraction bits |
| `preset_residue` | in | 6 | Sigma-delta residue loaded by `load` |
| `gain` | in | 6 | Fraction LSBs added per flash step of error, synchronous to `clock` |
| `ext_on` | out | 1 | Enables the TDC extension |
| `unary_n` | out | 31 | Unary DAC units, low turns unit k on |
| `binary_n` | out | 5 | Binary DAC units of 1 to 16 LSB, active low |
| `accumulator` | out | 16 | Whole accumulator, for observation and recording |
| `dac_code` | out | 10 | Sigma-delta output, which the encoder registers on the next edge |
| `residue` | out | 6 | Sigma-delta residue |

## TDC decoding

The decoding rests on the following reading of the TDC outputs, and all of it sits in `tdc_decoder`. Flash stage k is started by the reference and stopped by the feedback edge, so `code[k]` is high when stage k had passed at the stop edge and more stages pass when fb is later. The flash error is the number of ones in `code` less 4, from -4 to +4 steps, so a bubble cannot move it by more than the bubble itself. The extension runs from the first of the two edges and is sampled by the second. `region[k]` is high when unit k, of delay 2^k Tu, had run out, so the regions are thresholds from one start and are also counted by their ones. One flash step is Tref / 256 and Tu is 8 flash steps.

A positive error means that fb is late and the ring is slow, so it raises the DAC code.

| Flash | Extension | Error in flash steps |
|---|---|---|
| 1 to 7 ones | any | ones less 4 |
| 0 or 8 ones | off, or no unit passed | -4 or +4 |
| 0 or 8 ones | on, k units passed | 2^(k-1) Tu, signed by `lead` |

Each region is given the lower end of its span (8, 16, 32, 64 and 128 steps), so the integral path never takes a larger step than the error. All three inputs are sampled on the first rising clock edge after a measurement. They must be stable from the settling of the TDC after the later of the two edges until a hold time after that clock edge.

## Extension enable

`ext_on` is high after reset and after a load. While it is high, four consecutive samples without flash saturation switch it off on the next edge. While it is low, four consecutive saturated samples switch it on again. A sample of the other kind restarts the count.

## Accumulator and gain

The accumulator holds 10 integer bits and 6 fraction bits. Each cycle it adds the error times `gain` fraction LSBs and saturates at 0 and 65535. A load sets the whole accumulator to `preset` and the residue of the sigma-delta to `preset_residue` on the same edge, so a state recorded from `accumulator` and `residue` is restored exactly and the DAC continues the same sequence of codes. A preset with zero fraction and zero residue makes the DAC show the integer part exactly.

One flash step of error, Tref / 256, adds gain / 64 DAC LSBs, which change the ring current by gain / 64 * 0.25 / 1024. With gamma = dln f / dln I this moves the divided edge by gamma * Tref * gain / 262144 in every following cycle, so the integral gain per cycle is rho = gamma * gain / 1024. The design point in the Kumex architecture, Loop, is rho = beta^2 / 4.8 = 0.00675 with beta = 0.18, which asks for a gain of 8.6 at gamma = 0.8. A gain of 9 gives rho = 0.0070 and zeta = 1.07, and the largest error, 128 flash steps, then adds 18 integer LSBs. The gain is an input so that it can be set from the DAC gain measured at the corner, and it may change between any two edges.

| Parameter | Default | Meaning |
|---|---|---|
| `RESET_CODE` | 512 | Integer code after reset |

## Sigma-delta and DAC encoder

The sigma-delta adds the six fraction bits to a six-bit residue each cycle and adds the carry to the integer part, so any 64 consecutive cycles carry exactly the fraction. The carry is dropped at code 1023. The encoder turns units 0 to upper - 1 on, where upper is the top five bits of the code, and drives `binary_n` with the inverted lower five bits. In reset every unit is off.

## Latency

| Rising clock edge | Event |
|---|---|
| k | TDC outputs sampled |
| k + 1 | `accumulator`, `residue` and `dac_code` updated, `ext_on` updated |
| k + 2 | `unary_n` and `binary_n` updated |

The measurement made at reference edge n is sampled on edge n + 1, so the DAC moves on edge n + 3.

## Reset values

| Output | Value in reset |
|---|---|
| `ext_on` | 1 |
| `unary_n`, `binary_n` | all high, every unit off |
| `accumulator` | `RESET_CODE` times 64 |
| `dac_code` | `RESET_CODE` |
| `residue` | 0 |

The DAC shows `RESET_CODE` from the second edge after reset is released.

## Co-simulation

`loop_cosim` packs the ports into two input and three output vectors. Both shims of d_cosim pass at most 32 bits a port, and the Verilator shim only a port numbered from bit 0, so the vectors are declared as the ports below, in this order. d_cosim takes the nodes of each port most significant bit first in the order declared, so the input node list of the instance reads from `preset[15]` down to `clock` and the output node list from `residue[5]` down to `ext_on`.

| Port | Bits | Signal |
|---|---|---|
| `inputs_high[15:0]` | 15:0 | `preset` |
| `inputs_low[28:0]` | 0 | `clock` |
| | 1 | `rst_n` |
| | 9:2 | `code` |
| | 14:10 | `region` |
| | 15 | `lead` |
| | 16 | `load` |
| | 22:17 | `gain` |
| | 28:23 | `preset_residue` |
| `outputs_high[5:0]` | 5:0 | `residue` |
| `outputs_mid[30:0]` | 4:0 | `binary_n` |
| | 20:5 | `accumulator` |
| | 30:21 | `dac_code` |
| `outputs_low[31:0]` | 0 | `ext_on` |
| | 31:1 | `unary_n` |

The model is compiled with `iverilog -g2012 -s loop_cosim -o loop_cosim.vvp $(sed 's|^|rtl/|' rtl/files.txt)` from the repository root (`make rtl` writes `build/rtl/loop_cosim.vvp`). A deck then uses these lines, with the full node lists as in `tests/rtl/cosim.cir`.

```
aclock [clock] [clock_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [preset15_d ... preset0_d preset_residue5_d ... preset_residue0_d gain5_d ... gain0_d load_d lead_d
+ region4_d ... region0_d code7_d ... code0_d rst_n_d clock_d]
+ [residue5_d ... residue0_d dac_code9_d ... dac_code0_d accumulator15_d ... accumulator0_d
+ binary_n4_d ... binary_n0_d unary_n30_d ... unary_n0_d ext_on_d] loop
.model loop d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=10p
aout [residue5_d ... ext_on_d] [residue5 ... ext_on] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
```

The same deck runs on Verilator with the card `.model loop d_cosim simulation="./loop_cosim.so" delay=10p`. The library is built by `ngspice /usr/local/share/ngspice/scripts/vlnggen loop_cosim.v` in the run folder, where `loop_cosim.v` holds the sources in compile order, because vlnggen names the library after a source ending in `.v`. ngspice takes any argument that starts with a dash as its own option, so Verilator options cannot be passed this way.

`sim_args` takes the file name with its `.vvp` suffix, relative to the folder that ngspice runs in, or an absolute path. A wrong name is only a warning: ngspice prints `mismatched XSPICE/co-simulator input counts` and runs on with every output low, so a bench must search its log for that line. The shim starts every input at 0, so the logic is in reset until `rst_n` rises. The outputs reach the nodes only after the first event, so at the operating point every output bridge is low, which turns every DAC unit on and the extension off. They take their reset values within the first 30 ps of the transient. Every XSPICE bridge needs its delay set, because the default is 1 ns.

## Verification

The benches in `tests/rtl` are self-checking Icarus benches, and `tests/rtl.test` compiles and runs them, lints the sources and synthesises `loop_logic`. Each bench prints `N passed, N failed` as its last line and ends with `$fatal` when a check fails.

| Test | Bench | Checks |
|---|---|---|
| `rtl-decoder` | `tdc_decoder_tb` | Every flash code, each region of either sign, extension off, a bubble and the latency |
| `rtl-extension` | `extension_enable_tb` | Switching after four samples each way, restarts of the count, load and asynchronous reset |
| `rtl-accumulator` | `integral_accumulator_tb` | Gain of 0, 1, 9, 16 and 63, load of a fraction, load priority, saturation and hold at both ends, the reset code |
| `rtl-sigma-delta` | `sigma_delta_tb` | Average over 64 cycles for all 64 fractions, with and without a cleared residue, a loaded residue, and full scale |
| `rtl-encoder` | `dac_encoder_tb` | Codes 0, 31, 32, 511, 512, 682 and 1023, registered, and reset |
| `rtl-reset` | `loop_logic_reset_tb` | No unknown output in reset with unknown inputs, after release and with the clock stopped |
| `rtl-loop-logic` | `loop_logic_tb` | Load, latency of a large error, extension switching, use of the region, `dac_code` one edge ahead of the DAC, and a load of the whole state followed by a change of gain |
| `rtl-lint` | | `verilator --lint-only -Wall` on every source |
| `rtl-synthesis` | | yosys `read_slang` and `synth -top loop_logic`, flip-flops and no latch |
| `rtl-cosim` | `cosim.cir` | The deck above through ngspice and Icarus, with a preset fraction and residue, accumulator, `dac_code`, residue and `ext_on` read in seven cycles |
| `rtl-cosim-verilator` | `cosim.cir` | The same deck and results through vlnggen and Verilator |

The lint and synthesis commands, from the repository root, are these.

```
verilator --lint-only -Wall --top-module loop_cosim $(sed 's|^|rtl/|' rtl/files.txt)
yosys -p "read_slang $(sed 's|^|rtl/|' rtl/files.txt | grep -v cosim | tr '\n' ' ') --top loop_logic; synth -top loop_logic; stat"
```

Synthesis by yosys gives 77 flip-flops and about 690 gates for `loop_logic`.
