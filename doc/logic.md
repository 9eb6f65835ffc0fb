# Kumex logic

The logic runs the PLL from reset to lock and keeps it there. It biases and calibrates the TDC, searches a band for every N and stores a band and code for each, locks at the requested N and hands the tile clock to the PLL. In operation it runs the digital integral path, changes N on request, watches the reference and repeats the calibration as a backstop when the integral code nears an end of the DAC. All of it is synthesisable SystemVerilog, one module a file, and most of it is clocked by the rising edge of the buffered reference. Two counters run in other domains: the band-search counter on the falling edge of `fb`, and the reference-loss detector on the ring clock. Every control that crosses a domain passes a two-flop synchroniser, the one count that crosses is in Gray code, and the loss detector's limit crosses as a held value behind a synchronised marker. The reference-loss flag acts through combinational paths, because it must act without a reference edge.

Each domain has its own reset from `rst_n`, asserted at once and released on the second edge of its own clock after `rst_n` goes high. A domain whose clock is stopped stays in reset.

| Module | Domain | Function |
|---|---|---|
| `kumex_logic` | all | Top of the whole logic, with the reference-domain reset synchroniser and the pipeline to the ring and divider |
| `kumex_cosim` | all | Wrapper with packed vectors for d_cosim |
| `sequencer` | reference | Start-up, band search and short lock of every N, N change, backstop, failed calibration and reference loss |
| `registers` | reference | Register port and register map |
| `trim_calibration` | reference | TDC trim from `early`, and the vtail filter bypass |
| `band_counter` | fb, falling edge | Free-running 8-bit Gray-coded count of fb periods |
| `band_search` | reference | Binary search of the band and the choice of the neighbour |
| `lock_detector` | reference | Lock and loss of lock from the flash code |
| `loss_detector` | ring | Ring cycles between reference edges and the `ref_lost` flag |
| `dac_hold` | reference | History of DAC codes and the held code selected by `ref_lost` |
| `clock_handshake` | reference | `sel` and the synchronised enables of the clock switch |
| `synchroniser` | any | Two-flop synchroniser |
| `loop_logic` | reference | Integral datapath, described under Integral datapath |

The compile order is in `rtl/files.txt`. The integral datapath comes first and ends with `loop_logic.sv` and `loop_cosim.sv`, so that its own top can be compiled alone.

## Ports of kumex_logic

| Port | Direction | Width | Meaning |
|---|---|---|---|
| `ref_clock` | in | 1 | Buffered reference, 250 MHz |
| `fb` | in | 1 | Divider output. The band-search counter samples its falling edge |
| `ring_clock` | in | 1 | Ring buffer output at the ring frequency, 2 to 5 GHz |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `early` | in | 1 | bbpd decision, high when the 32 C replica finished first |
| `ack_pll` | in | 1 | PLL enable of the clock switch |
| `ack_ref` | in | 1 | Reference enable of the clock switch |
| `code` | in | 8 | Flash thermometer of the TDC |
| `region` | in | 5 | Extension units passed |
| `lead` | in | 1 | High when the reference edge came first |
| `reg_we` | in | 1 | Register write, sampled on a rising `ref_clock` edge |
| `reg_addr` | in | 4 | Register address, sampled with `reg_we` for a write |
| `reg_wdata` | in | 16 | Write data, sampled with `reg_we` |
| `reg_rdata` | out | 16 | Read data, combinational from `reg_addr` |
| `ext_on` | out | 1 | Enables the TDC extension |
| `unary_n` | out | 31 | Unary DAC units, low turns unit k on |
| `binary_n` | out | 5 | Binary DAC units of 1 to 16 LSB, active low |
| `dac_code` | out | 10 | The code that `unary_n` and `binary_n` show, for observation |
| `accumulator` | out | 16 | Whole integral accumulator, for observation |
| `trim` | out | 7 | TDC trim to `tdc_dac` |
| `band` | out | 5 | Coarse band of the ring, a high bit adds capacitance |
| `p` | out | 3 | N - 8 to the divider, which takes it on its rising fb edge |
| `gate` | out | 1 | Low holds the PFD's UP and DN off |
| `fast` | out | 1 | High closes the bypass of the vtail filter |
| `sel` | out | 1 | High selects the PLL at the clock switch |
| `lock` | out | 1 | Locked at the requested N |
| `ref_lost` | out | 1 | Reference lost, also to the clock switch |
| `cal_fail` | out | 1 | The calibration reached an end of the trim |

## Registers

A write takes effect on the rising `ref_clock` edge that samples `reg_we`. A write to a read-only address or to an address without a register is ignored.

| Address | Name | Access | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | `n` | read, write | 3:0 | 15 | Requested N. A write outside 8 to 15 is refused and sets `bad_write` |
| 1 | `gain` | read, write | 5:0 | 9 | Integral gain in fraction LSBs per flash step |
| 2 | `status` | read | 5:0 | 0 | Bit 0 `lock`, 1 `cal_done`, 2 `cal_fail`, 3 `ref_lost`, 4 `sel_pll`, 5 `bad_write` |
| 3 | `mode` | read, write | 1:0 | 0 | Bit 0 takes the band from register 4, bit 1 holds the DAC at the code of register 5 |
| 4 | `band_override` | read, write | 4:0 | 16 | Band used while mode bit 0 is set |
| 5 | `code_override` | read, write | 9:0 | 512 | DAC code held while mode bit 1 is set |
| 6 | `trim` | read | 6:0 | 64 | Present TDC trim |
| 7 | `band` | read | 4:0 | 16 | Present band at the ring |
| 8 | `code` | read | 9:0 | 512 | Integer part of the accumulator |
| 9 | `state` | read | 3:0 | 0 | Sequencer state, as numbered under Sequencer |
| 10 | `table_n` | read, write | 3:0 | 8 | N whose stored band and code registers 11 and 12 reach. A write outside 8 to 15 is refused and sets `bad_write` |
| 11 | `table_band` | read, write | 4:0 | 16 | Stored band of N = `table_n`. A write takes effect only in `BIAS` |
| 12 | `table_code` | read, write | 11:0 | 512 | Stored code of N = `table_n`, 12-bit two's complement, read sign-extended to 16 bits. A write takes effect only in `BIAS` |
| 13 | `restore` | read, write | 7:0 | 64 | Bit 7 starts the next warm start, bits 6:0 are the trim that it restores |

A write to `n` or `table_n` compares all 16 bits of `reg_wdata`, so 16 or 24 is refused rather than taken modulo 16. `bad_write` stays set until a write to `n` or `table_n` is accepted. `sel_pll` is set when both enables of the clock switch show the PLL. `cal_done` and `cal_fail` clear when a calibration starts. `ref_lost` is read from the ring domain without a synchroniser, so a read that meets the flag's edge can see either value.

The overrides are for test. The sequencer does not see them: with mode bit 0 the band output ignores the search, and with mode bit 1 the accumulator is loaded with the override code on every edge.

Registers 11 and 12 read and write the sequencer's own table, so a read shows the band and code stored last for that N, and a write in `BIAS` replaces them. A write to either in any other state is ignored. Registers 10 and 13 are plain registers, and `restore` is read only when `BIAS` ends. Every reset value keeps a chip that never writes registers 10 to 13 on the cold start.

## Sequencer

| State | Number | Action | Leaves when |
|---|---|---|---|
| `BIAS` | 0 | Bias settles with `fast` high, DAC at mid code, PFD gated, the table takes writes | 250 cycles have passed, to `RESTORE` with the restore bit set and to `CALIBRATE` without |
| `CALIBRATE` | 1 | Calibration runs, DAC at mid code, PFD gated | `cal_done` with `fast` low, to `FILTER`, or `cal_fail`, to `FAILED` |
| `SEARCH` | 2 | Band search at the N being searched, DAC held at mid code, PFD gated | the search is done |
| `SHORT_LOCK` | 3 | Loop closed at the found band from mid code | lock or 1024 cycles, then band and code are stored and the next N is searched, or `LOAD` after N = 15 |
| `SWITCH_REF` | 4 | `sel` low | both enables show the reference, then `CALIBRATE` for the backstop or `LOAD` for an N change |
| `LOAD` | 5 | N, band and code of the requested N loaded, extension on | one cycle |
| `RELOCK` | 6 | Loop closed | lock, then the band and code are stored and `SWITCH_PLL` follows, unless the neighbouring band is taken |
| `SWITCH_PLL` | 7 | `sel` high | both enables show the PLL |
| `RUN` | 8 | Loop closed with the tile on the PLL | `n` differs from N, or the backstop fires |
| `FAILED` | 9 | Tile on the reference, PFD gated, DAC at mid code | reset only |
| `LOST` | 10 | Everything held | reset only |
| `RESTORE` | 11 | The restored trim loaded with `fast` high, DAC at mid code, PFD gated | `fast` low, to `LOAD` |
| `FILTER` | 12 | The vtail filter settles with the bypass open, DAC at mid code, PFD gated | 2250 cycles have passed, to `SEARCH` at N = 8 |

The sequencer enters `LOST` from any state when the synchronised reference-loss flag is seen, which can only happen once reference edges return.

### Cold start

After `BIAS`, `CALIBRATE` and `FILTER` the sequencer searches N = 8 to 15 in turn. When the bypass opens, the gate leakage of the filter capacitor through the filter resistor moves the tail current by up to 1.5% with the filter's time constant, so `FILTER` holds the search back until that creep has settled (the filter wait under Numbers and their rules). For each N it sets the divider, runs the band search with the DAC held at mid code and the PFD gated, then closes the loop at the found band from mid code for a short lock. When the lock detector reports lock, or after 1024 cycles, the band and the integer code of the accumulator are stored for that N. After N = 15 the sequencer goes to `LOAD` for the requested N, relocks and moves the tile to the PLL. The tile stays on the reference from reset until then. The reference-loss detector is armed when the first calibration ends and stays armed until reset.

With the model at its nominal tt set the cold start at N = 15 locks at 26.52 us and hands the tile to the PLL at 26.54 us (logic bench, operation run).

### Warm start

A warm start skips calibration and the band searches after a reset, from a trim and a table that software read after an earlier cold start. After that cold start has reported lock, software reads the trim from register 6 and, for each N from 8 to 15, writes N to `table_n` and reads `table_band` and `table_code`. After a later reset it writes each band and code back in the same way, the requested N to `n`, and the trim with bit 7 to `restore`, all within the 250 cycles of `BIAS` (1 us at 250 MHz).

When `BIAS` ends with the restore bit set, the sequencer enters `RESTORE`. The calibration block takes the restored trim in one edge and holds `fast` high for the 250 cycles that follow a calibration, so the vtail filter settles as it does after a calibration. The warm start does not wait in `FILTER`, because no band search follows. The loop is closed from `LOAD` on and its integral path follows the creep of the tail current, and the drift that a later change of N carries holds what remains of it. The reference-loss detector is armed as `RESTORE` ends. `LOAD` then loads the requested N from the table exactly as a change of N does, with the drift taken as zero because no N ran before it, including the move to a neighbouring band for a code outside 64 to 959. The loop relocks, the band and code are stored for that N, and the tile moves to the PLL. `cal_done` stays low after a warm start, since no calibration ran. The backstop, a reference loss and later changes of N act as after a cold start, and a backstop runs a full calibration and search.

With the model at its nominal tt set the warm start at N = 11 locks 2.506 us after reset and hands the tile to the PLL at 2.528 us (logic bench, restore run). The sequencer does not check the restored table, so with a table that is not the chip's own the loop may never lock, and the sequencer then waits in `RELOCK` until software resets it without the restore bit for a cold start.

### Change of N

A write of a new `n` in `RUN` moves the tile to the reference first. In `LOAD` the drift of the present N is its present code less the code stored for it, and the code loaded for the new N is its stored code plus that drift. When that code lies below 64 or above 959, the neighbouring band in the direction that brings the code back towards mid code is taken instead, from mid code. The load turns the extension on. N, band and code reach the divider, ring and DAC on the same reference edge, the second after the sequencer leaves `LOAD`. In lock that edge coincides with a rising fb edge, and `p` changes on the falling reference edge half a cycle before it, so that the divider takes the new N on that fb edge. In `RELOCK`, when lock is reached with the code below 64 or above 959, the neighbouring band is loaded from mid code once, and lock is awaited again. The band and the code less the drift are then stored for the new N, so that every stored code refers to the conditions of the last calibration. The tile returns to the PLL after lock. With the model at its nominal tt set, relock after each change of the operation run takes 0.30 us from the request.

### Recalibration backstop

In `RUN`, when the integer code is below 64 or above 959, the backstop fires: the tile moves to the reference, the calibration runs again from the present trim, the sequencer waits in `FILTER`, every N is searched and briefly locked as at cold start, and the tile returns to the PLL after lock at the requested N. The backstop does not wait for lock, because a code held at an end of the DAC loses lock and would otherwise stay there. It is re-armed only when the code has come back inside 128 to 895 in lock, so a code that dithers at 64 cannot fire it twice.

### Failed calibration

When the calibration reaches either end of the trim, `cal_fail` is set and the sequencer stays in `FAILED` with the tile on the reference, the PFD gated and the DAC at mid code until reset.

## Band search

`band_counter` counts falling fb edges in an 8-bit binary counter and presents the count in Gray code from a register, so a sample taken while it changes is either the old or the new count. `band_search` takes the count through a two-flop synchroniser and converts it back to binary. Each trial sets the band, waits 8 cycles, takes the count, waits a window and takes it again. The difference is the number of fb periods in the window, which equals the window length when the ring runs at exactly N times the reference.

The search sets band bits 4 to 0 in turn from band 16, keeping each bit when the ring is still at or above the target, since a higher band is slower. The result is the slowest band that is fast enough. These five trials use a window of 32 cycles, in which one count is 3.1% of the target, so a band within one count of the target can be misjudged. The found band is then measured again over 64 cycles, where one count is 1.6%, and its neighbour on the other side of the target over another 64 cycles. The one nearer the target is taken, because its lock code lies nearer mid code. A tie keeps the found band. A search takes 5 x 41 + 2 x 73 + 1 = 352 cycles, 1.41 us, or 279 cycles when the found band has no neighbour on the far side.

## Lock detector

`lock_detector` samples `code` on every edge and judges the sample on the next one. Lock is set after 64 consecutive samples with 2 to 6 ones in the flash, which is a flash error within plus or minus 2 steps. Lock is cleared after 4 consecutive samples with 0 or 8 ones, a saturated flash. Any other sample restarts the count. The sequencer clears the detector whenever it moves the tile to the reference, loads a code or opens the loop, and reports `lock` only in `RELOCK`, `SWITCH_PLL` and `RUN` and not on an edge that clears it. Lock therefore needs at least 64 cycles, 0.26 us, after a load.

## Reference loss

`loss_detector` counts ring cycles in the ring domain. The reference domain toggles a flag on every edge, and the ring domain synchronises it in two flops and restarts its count on every change. When the count reaches the limit while the detector is armed, `ref_lost` is set in the ring domain and stays set until reset. It needs no reference edge to set. The flag acts at once through combinational paths: `gate` goes low, `sel` goes high and the clock switch clears its reference enable, and `dac_hold` switches the DAC to its held code.

The limit is ceil(1.5 N) ring cycles, which is 12 at N = 8 and 23 at N = 15. The reference domain presents it with its own marker, toggled on every change of the limit and again every 16 edges, and the ring domain takes it two ring edges after the marker changes. The repeat lets a ring domain that leaves reset late, after its clock starts, take the limit within 16 reference cycles. The limit is taken from the N at the second stage of the pipeline to the ring, one edge before the ring's band and code change with it, and the detector registers it one edge later, so that a change of N reaches the ring and the limit within a few ring cycles of each other. During a band search the limit is that of N = 12 at most (18 cycles), because every search starts at band 16, near 2 GHz whatever N is.

The flag comes about L + 4 ring cycles after the last reference edge, L for the limit, two for the synchroniser, one to find the change and one for the flag. It must come within two periods of the first missing edge, that is within three periods of the last edge, and must never come while edges arrive about every L - 1 ring cycles or faster. The ring may therefore run at between (L + 4) / 3 and L - 1 cycles a reference period.

| Limit | Slowest ring | Fastest ring | Where it applies |
|---|---|---|---|
| 12 (N = 8) | 1.33 GHz | 2.75 GHz | N = 8, 2.0 GHz in lock |
| 18 (N = 12) | 1.83 GHz | 4.25 GHz | N = 12, and every band search of N = 12 to 15 |
| 23 (N = 15) | 2.25 GHz | 5.5 GHz | N = 15, 3.75 GHz in lock |

In lock the ring runs at N times the reference, well inside every window. A band search of N runs the ring from band 16 at mid code towards the target. After a loss in lock the PFD's last DN slows the ring by about 22% until the flag gates it, and the window allows that. The windows of N = 8 and N = 15 are checked near their ends in `loss_detector_tb`.

## DAC hold

`dac_hold` keeps the codes that the DAC showed after each of the last four edges and registers, besides the live code, a held code with its own unary and binary controls. The held code is the one shown four edges earlier, or, from `LOAD` until lock at the new N, the code that was loaded. `ref_lost` selects the held controls through a two-input multiplexer on every DAC control, so the switch needs no clock and each control changes at most once. A flop set directly by `ref_lost` freezes the history, so that it cannot move on the first edges of a returning reference.

## Switch handshake

`sel` is registered from the sequencer's request, and the enables `ack_pll` and `ack_ref` pass two-flop synchronisers. A move to the PLL is complete when `sel` is high and the enables read PLL on and reference off, and a move to the reference when `sel` is low and they read the reverse. A pending switch, with both enables low or both high, completes neither, so a request back during a pending switch waits for the enables of the side it returns to. The output `sel` is the registered request or `ref_lost`.

The clock switch reports each of its two enables on its own output, `ack_pll` and `ack_ref`. Each enable is set on a falling edge of its own clock, four PLL edges or two reference edges after the request reaches its synchroniser, and only while the other enable is clear, so the tile never sees a partial pulse.

| Event at the clock switch | How the enables clear |
|---|---|
| `sel` changes | the enable that is on clears through its synchroniser, then the other is set through its own |
| `rst_n` falls while a clock runs | reset enters each synchroniser as a withdrawn request, so the enable clears on a falling edge of its clock, within four PLL or two reference periods |
| `rst_n` held low for the held clear's delay | a held clear clears every stage of both synchronisers without a clock, for a clock that has stopped |
| `rst_n` low at power-up | the held clear acts at once, because its delay starts discharged |
| `ref_lost` rises | the reference enable clears at once, without a reference edge |

The held clear's delay is 11.15 ns at tt_0p70v_25c, 13.83 ns at ss_0p665v_125c and 8.70 ns at ff_0p735v_m40c in the switch bench's start run on the schematic, longer at every corner than the two reference periods of the synchronised clear. The held clear releases as soon as `rst_n` rises, and its delay recharges within about a nanosecond, so the next reset again clears a running clock through the synchronisers. A reset shorter than the delay clears a stopped clock's enable only at power-up.

## Timing

| Event | Latency |
|---|---|
| Register write | takes effect on the edge that samples it |
| `reg_rdata` | combinational from `reg_addr` |
| Bias settle | 250 cycles, 1.0 us |
| Calibration | 4 cycles a trim step until 16 reversals, then `fast` for 250 more cycles |
| Band search | 352 cycles, 1.41 us |
| Band, N and loaded code at the ring | the second edge after `LOAD`, `p` half a cycle earlier |
| Lock | 64 samples within plus or minus 2 steps, set one edge after the last |
| Loss of lock | 4 saturated samples, cleared one edge after the last |
| Reference loss | L + 4 ring cycles after the last reference edge, then `gate`, `sel` and the DAC without a clock |
| Switch handshake | two edges of synchroniser after the switch's enables settle |

## Reset values

| Output | Value in reset |
|---|---|
| `reg_rdata` | the register at `reg_addr`, at its reset value |
| `ext_on` | 1 |
| `unary_n`, `binary_n` | all high, every unit off |
| `dac_code` | 0 |
| `accumulator` | 32768 |
| `trim` | 64 |
| `band` | 16 |
| `p` | 7 |
| `gate` | 0 |
| `fast` | 1, for the bias settle |
| `sel`, `lock`, `ref_lost`, `cal_fail` | 0 |

The DAC shows mid code from the first edge after the reset synchroniser releases.

## Numbers and their rules

| Number | Value | Rule |
|---|---|---|
| Bias settle | 250 cycles | 1 us with the vtail filter bypassed, the bypass time that the calibration also keeps after its last step |
| Filter wait | 2250 cycles | about three time constants of the vtail filter at its slowest, 2.93 us at ff, -40 C and rscale 1.15, after which at most 0.032% of the tail's creep from the bypass opening remains, 2 to 3 DAC LSB |
| Search settle | 8 cycles | two edges of pipeline to the ring, two of synchroniser, and four for the ring |
| Search trial window | 32 cycles | five trials in 0.82 us, with the choice of neighbour to catch a misjudged trial |
| Choice window | 64 cycles | one count is 1.6% of the target against a band step of about 4.4% |
| Short lock timeout | 1024 cycles | about ten times the relock budget of 0.6 us, after which the code is stored as it stands |
| Lock | 64 cycles within plus or minus 2 steps | the architecture's lock rule |
| Loss of lock | 4 saturated cycles | the architecture's rule, as long as the extension needs to switch on |
| DAC window | 64 and 959 | 64 LSB from either end of the DAC |
| Backstop re-arm | 128 and 895, in lock | twice the window, so that dither at the window cannot fire twice |
| Loss limit | ceil(1.5 N), N = 12 at most while searching | the window under Reference loss |
| Held code | four edges back | older than the three edges from a measurement to the DAC, so the last measurements before the flag, which a failing reference may have disturbed, do not reach the held code |

## Integral datapath

`loop_logic` is the part of the digital integral path that acts while the loop runs. It samples the TDC on every rising edge of the buffered reference, decodes a signed phase error in flash steps, adds the error times the integral gain to a 16-bit accumulator, dithers the six fraction bits with a first-order sigma-delta and drives the segmented integral DAC. In `kumex_logic` its `load`, `preset` and `gain` come from the sequencer and the `gain` register, and its residue preset is zero.

| Module | Function |
|---|---|
| `tdc_decoder` | Samples `code`, `region` and `lead`, decodes the phase error and flags a saturated flash |
| `extension_enable` | Switches the TDC extension off and on from runs of flash saturation |
| `integral_accumulator` | Adds the error times the gain each cycle, saturating at both ends, and loads a preset |
| `sigma_delta` | Adds the carry of the fraction to the integer part |
| `dac_encoder` | Registers the 10-bit code as the active-low unary and binary controls |
| `loop_logic` | Top of the above, with the reset synchroniser |
| `loop_cosim` | Wrapper with packed vectors for d_cosim |

### Ports of loop_logic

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

### TDC decoding

The decoding rests on the following reading of the TDC outputs, and all of it sits in `tdc_decoder`. Flash stage k is started by the reference and stopped by the feedback edge, so `code[k]` is high when stage k had passed at the stop edge and more stages pass when fb is later. The flash error is the number of ones in `code` less 4, from -4 to +4 steps, so a bubble cannot move it by more than the bubble itself. The extension runs from the first of the two edges and is sampled by the second. `region[k]` is high when unit k, of delay 2^k Tu, had run out, so the regions are thresholds from one start and are also counted by their ones. One flash step is Tref / 256 and Tu is 8 flash steps.

A positive error means that fb is late and the ring is slow, so it raises the DAC code.

| Flash | Extension | Error in flash steps |
|---|---|---|
| 1 to 7 ones | any | ones less 4 |
| 0 or 8 ones | off, or no unit passed | -4 or +4 |
| 0 or 8 ones | on, k units passed | 2^(k-1) Tu, signed by `lead` |

Each region is given the lower end of its span (8, 16, 32, 64 and 128 steps), so the integral path never takes a larger step than the error. All three inputs are sampled on the first rising clock edge after a measurement. They must be stable from the settling of the TDC after the later of the two edges until a hold time after that clock edge.

### Extension enable

`ext_on` is high after reset and after a load. While it is high, four consecutive samples without flash saturation switch it off on the next edge. While it is low, four consecutive saturated samples switch it on again. A sample of the other kind restarts the count.

### Accumulator and gain

The accumulator holds 10 integer bits and 6 fraction bits. Each cycle it adds the error times `gain` fraction LSBs and saturates at 0 and 65535. A load sets the whole accumulator to `preset` and the residue of the sigma-delta to `preset_residue` on the same edge, so a state recorded from `accumulator` and `residue` is restored exactly and the DAC continues the same sequence of codes. A preset with zero fraction and zero residue makes the DAC show the integer part exactly.

One flash step of error, Tref / 256, adds gain / 64 DAC LSBs, which change the ring current by gain / 64 * 0.25 / 1024. With gamma = dln f / dln I this moves the divided edge by gamma * Tref * gain / 262144 in every following cycle, so the integral gain per cycle is rho = gamma * gain / 1024. The design point in the Kumex architecture, Loop, is rho = beta^2 / 4.8 = 0.00675 with beta = 0.18, which asks for a gain of 8.6 at gamma = 0.8. A gain of 9 gives rho = 0.0070 and zeta = 1.07, and the largest error, 128 flash steps, then adds 18 integer LSBs. The gain is an input so that it can be set from the DAC gain measured at the corner, and it may change between any two edges.

| Parameter | Default | Meaning |
|---|---|---|
| `RESET_CODE` | 512 | Integer code after reset |

### Sigma-delta and DAC encoder

The sigma-delta adds the six fraction bits to a six-bit residue each cycle and adds the carry to the integer part, so any 64 consecutive cycles carry exactly the fraction. The carry is dropped at code 1023. The encoder turns units 0 to upper - 1 on, where upper is the top five bits of the code, and drives `binary_n` with the inverted lower five bits. In reset every unit is off.

### Latency

| Rising clock edge | Event |
|---|---|
| k | TDC outputs sampled |
| k + 1 | `accumulator`, `residue` and `dac_code` updated, `ext_on` updated |
| k + 2 | `unary_n` and `binary_n` updated |

The measurement made at reference edge n is sampled on edge n + 1, so the DAC moves on edge n + 3.

### Reset values

| Output | Value in reset |
|---|---|
| `ext_on` | 1 |
| `unary_n`, `binary_n` | all high, every unit off |
| `accumulator` | `RESET_CODE` times 64 |
| `dac_code` | `RESET_CODE` |
| `residue` | 0 |

The DAC shows `RESET_CODE` from the second edge after reset is released.

## Co-simulation

### loop_cosim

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

### kumex_cosim

`kumex_cosim` packs the ports of `kumex_logic` into six vectors, declared in this order. The input node list of the instance therefore reads from `reg_wdata[15]` down to `ref_clock`, and the output node list from `dac_code[9]` down to `ext_on`. `make rtl` writes `build/rtl/kumex_cosim.vvp`, compiled with `-s kumex_cosim` from every file of `rtl/files.txt`.

| Port | Bits | Signal |
|---|---|---|
| `inputs_high[9:0]` | 9:0 | `reg_wdata[15:6]` |
| `inputs_low[31:0]` | 0 | `ref_clock` |
| | 1 | `fb` |
| | 2 | `ring_clock` |
| | 3 | `rst_n` |
| | 4 | `early` |
| | 5 | `ack_pll` |
| | 6 | `ack_ref` |
| | 7 | `reg_we` |
| | 15:8 | `code` |
| | 20:16 | `region` |
| | 21 | `lead` |
| | 25:22 | `reg_addr` |
| | 31:26 | `reg_wdata[5:0]` |
| `outputs_3[9:0]` | 9:0 | `dac_code` |
| `outputs_2[31:0]` | 15:0 | `reg_rdata` |
| | 31:16 | `accumulator` |
| `outputs_1[25:0]` | 4:0 | `binary_n` |
| | 11:5 | `trim` |
| | 16:12 | `band` |
| | 19:17 | `p` |
| | 20 | `gate` |
| | 21 | `fast` |
| | 22 | `sel` |
| | 23 | `lock` |
| | 24 | `ref_lost` |
| | 25 | `cal_fail` |
| `outputs_0[31:0]` | 0 | `ext_on` |
| | 31:1 | `unary_n` |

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

| `rtl-lock-detector` | `lock_detector_tb` | Lock on the 64th sample within two steps and not the 63rd, a sample three steps out restarts, loss on the fourth saturated sample, clear |
| `rtl-registers` | `registers_tb` | Reset values of every address, N of 7, 12, 15, 31 and 0x8008, `bad_write` set and cleared, read-only addresses, no write without `reg_we`, the table's N of 13, 16 and 15, the write strobes of band and code, a negative code read sign-extended, the restore bit and trim |
| `rtl-band-search` | `band_search_tb` | Every N and 12 targets between, rings 30% slow and 10% either way, every band too slow or too fast, the number of cycles, against an fb counted by `band_counter` |
| `rtl-loss-detector` | `loss_detector_tb` | Disarmed, the flag at N = 8 and 15 in lock and at the slowest ring of each window, no flag at the fastest, a false flag at twice the rate, changes of limit both ways, a ring domain that leaves reset late, reset |
| `rtl-clock-handshake` | `clock_handshake_tb` | Each move seen only with both enables, both enables high, a withdrawn request |
| `rtl-dac-hold` | `dac_hold_tb` | The code of four edges back with the clock stopped and after it returns, reset, the loaded code during a change |
| `rtl-kumex-reset` | `kumex_logic_reset_tb` | No unknown output of `kumex_logic` in reset without and with a clock and for 2000 cycles after, every register read |
| `rtl-kumex-logic` | `kumex_logic_tb` | Around the behavioural plant in `kumex_plant.sv`: cold starts at 15, 8 and 12 with the band of every N and exactly the filter wait in `FILTER` with `fast` and `gate` low, changes 15 to 8, 8 to 9, 9 to 8 and 8 to 15, refused writes, loss in lock and during a change, a failed calibration, the backstop under drift, the trim and table read after a cold start at 15 and written back after a reset for a warm start at 11 with no calibration or search, no table write outside `BIAS`, a change from 11 to 14 after it, and a cold start after a reset without the restore bit |
| `rtl-kumex-lint` | | `verilator --lint-only -Wall` on `kumex_cosim` and every source |
| `rtl-kumex-synthesis` | | yosys `read_slang` and `synth -top kumex_logic`, flip-flops and no latch |

The lint and synthesis commands, from the repository root, are these.

```
verilator --lint-only -Wall --top-module loop_cosim $(sed -n '1,/loop_cosim/p' rtl/files.txt | sed 's|^|rtl/|')
verilator --lint-only -Wall --top-module kumex_cosim $(grep -v loop_cosim rtl/files.txt | sed 's|^|rtl/|')
yosys -p "read_slang $(grep -v cosim rtl/files.txt | sed 's|^|rtl/|' | tr '\n' ' ') --top kumex_logic; synth -top kumex_logic; stat"
```

Synthesis by yosys gives 77 flip-flops and about 690 gates for `loop_logic`, and 567 flip-flops and about 2530 gates for `kumex_logic`.

### Logic bench

`benches/logic.tcl` is the command bench `logic`. It first runs the reset test `kumex_logic_reset_tb` in Icarus and prints `unknown_outputs`. It then runs `kumex_cosim` through d_cosim in the behavioural model of the model library, at the model's nominal tt set, in seven transients. Each transient has its own run folder, and up to `spice::jobs` of them (the machine's cores unless `KUMEX_JOBS` sets another count) run side by side. The cases are judged once every run has ended. Each case prints every check with its value, then `passed` or `missed`. A case whose run fails, times out or leaves no record counts as failed, and the bench then exits with an error after printing its figures. The bench prints `failures`, `cases`, the CPU seconds of each run and of all runs (`cpu_s`), from the runner's account of each run's processes, and its wall time (`wall_s`).

| Run | Ring clock | Cases |
|---|---|---|
| `failed_calibration` | off | `failed_calibration`: the bbpd held early |
| `operation` | on | `cold_start_15`, then `change_15_8` and `change_8_15` every 2.4 us, then `bad_write` with writes of 3 and 16 and the status read back, then `loss_in_lock` with the reference stopped 0.4 us after the last write |
| `loss_in_change` | on | `cold_start_8`, then `change_8_9` and `change_9_8` every 2.4 us, then `loss_in_change`: reference stopped 0.25 us after a request for 15, with N, band and code loaded and no lock yet |
| `backstop` | off | `neighbour_low`: warm start at 8 from the nominal table, then the ring current drifts up by 0.6% a microsecond and a change to 15 is requested 14.5 us later. `backstop`: the drift goes on at 15 until the code nears the bottom of the DAC |
| `neighbour_high` | off | `neighbour_high`: cold start at 13, then the ring current drifts down by 0.6% a microsecond and a change to 8 is requested 13 us later |
| `restore`, then `restore_warm` | off | `restore`: cold start at 8 and the trim and table read through the registers at 28 us, then in a second run from reset the table written back and a warm start at 11 |

In the runs that cold start, every change is requested 28 us after reset, when the cold start has ended, or a multiple of 2.4 us later. The two runs with the ring clock share one cold start among the cases that the chip would run one after another, and the changes among them run with the loss detector armed. The runs that warm start write the trim and table, the requested N and the restore bit from 0.25 us, inside `BIAS`, and `backstop` starts its drift at 4 us, about 1.5 us after the warm start's lock. `neighbour_high` keeps its cold start, because the model's time step stalled in lock at 3.332 us after a warm start at 13. The nominal table is the bench's copy of what the cold start at 8 stores at the nominal set (trim 68, and the bands and codes below), and the `restore` case checks the table that it reads against that copy, so a change of the logic or the model that moves the table fails the bench until the copy is taken again. The copy was last taken with the divider delay in the model, which moved the codes of N = 10 to 13 by one or two LSB.

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Band | 20 | 17 | 14 | 12 | 10 | 8 | 7 | 5 |
| Code | 615 | 521 | 348 | 400 | 402 | 353 | 563 | 435 |

The `restore` case passes when the trim and every band read through the registers equal what the trim and band outputs showed, the table equals the nominal copy, and the warm start passes with the code of N = 11 on the DAC as its band loads and lock within 3 us of reset. A warm start passes when lock comes, the tile then reaches the PLL, `p` shows the requested N, `cal_fail` is low, the trim shows only 64 and the restored trim, the band only 16 and the table's band, `p` only 15 and the requested N, and the fb period is within 0.2% of 4 ns.

A cold start passes when lock comes, the tile then reaches the PLL, `p` shows the requested N, the trim lies between 61 and 74 and the mean fb period over 32 periods is within 0.2% of 4 ns. A change passes when the tile reaches the reference, `p` shows the new N, lock comes between 64 cycles and 2 us after the request, the tile returns to the PLL and the fb period is within 0.2%. A loss passes when the flag comes within two periods of the first missing edge, `gate` is low and `sel` high 50 ps after it, the DAC code does not change for 2 us and the ring frequency stays within 1% over those 2 us.

The two neighbour cases reach the band change of `LOAD`. The drift moves the present N's code, so the code loaded for the new N, its stored code plus that drift, lies below 64 (`neighbour_low`) or above 959 (`neighbour_high`). The requests fall near the middle of the drift that takes the neighbour (11.8 to 18.1 us up from 8 to 15, 10.9 to 15.4 us down from 13 to 8, as placed from a cold start at the same set). A neighbour case passes when the present code is still inside 64 to 959 at the request and the tile has not left the PLL since the drift began, the first band loaded is the one above (`neighbour_low`) or below (`neighbour_high`) the band stored for the new N, in the nominal table after a warm start or by the cold start, the DAC shows code 512 with it, that band and a code inside 64 to 959 hold after relock, and the change passes as any other. The backstop passes when the tile moves to the reference with the code below 100, the calibration runs again, the tile returns to the PLL, and 0.1 us later the code lies inside 128 to 895 with lock at N = 15. The code is judged then because the drift goes on. No case reaches the band change of `RELOCK`. A drift of the ring current moves a higher code by more LSB than a lower one, in proportion to the current at each code, so the loaded code errs towards mid code, except in a change from a lower to a higher code while the codes rise. There the window between the loaded and the locked code is about 20 LSB, or 0.6 us of the bench's drift, too narrow to hit from one fixed request time.

The model's ring clock is generated only where the loss detector must see it, because every ring edge costs time steps. Without it the detector's domain stays in reset. The oscillator takes two time steps over each 20 ps edge, which put the middle of an undisturbed edge on a time point and any edge within 10 ps of it.

Runs of `KUMEX_JOBS=1 signoff sim signoff/kumex.toml logic` on commit 771d483, before the `FILTER` wait, and on this tree gave these figures, from the RTL around the behavioural model, with the runner's CPU seconds of each run. The wait adds 9 us to every run that calibrates, and its cases move with it. Between the two trees the model's reference also became a piecewise linear source with 1 ps edges.

| Figure | Commit 771d483 | This tree |
|---|---|---|
| `logic.failures` | 0 | 0 |
| `logic.cases` | 14 | 14 |
| `logic.unknown_outputs` | 0 | 0 |
| Cold start at N = 15 to lock | 17.834 us | 26.522 us |
| Flag after the first missing edge, in lock and during a change | 0.90 and 0.90 periods | 0.90 and 0.90 periods |
| Frequency drift over 2 us after the flag, in lock and during a change | 0.287% and 0.268% | 0.243% and 0.249% |
| Relock of each change at the stored band | 0.300 us | 0.300 us |
| Relock from mid code at the neighbouring band, `neighbour_low` and `neighbour_high` | 0.616 and 0.536 us | 0.616 and 0.532 us |
| Warm start at N = 11 to lasting lock, from reset | 2.506 us | 2.490 us |
| CPU, `failed_calibration`, 4.0 us | 10.2 s | 8.6 s |
| CPU, `operation`, 26.8 and 35.8 us with the ring clock | 81.6 s | 115.7 s |
| CPU, `loss_in_change`, 26.35 and 35.35 us with the ring clock | 78.0 s | 114.0 s |
| CPU, `backstop`, 47.0 and 56.0 us from a warm start | 144.5 s | 199.9 s |
| CPU, `neighbour_high`, 34.4 and 43.4 us | 97.6 s | 139.1 s |
| CPU, `restore`, 19.4 and 28.4 us and then 4.5 us from a warm start | 77.0 s | 101.8 s |
| CPU, all runs | 488.9 s | 679.1 s |
| CPU of the bench (`bench_cpu_s`) | 502 s | 698 s |

Earlier CPU figures of this bench were ngspice's "Total analysis time", which is elapsed time and grows with the load of the machine.

The fault `loss_limit_halving` in the configuration drops the halving of the loss detector's limit. On a copy of the project with its patch, the same command gave `logic.failures` = 2: `loss_in_lock` and `loss_in_change` each flagged 2.77 periods after the first missing edge, and the other 12 cases passed, in 277.7 s of wall time with `backstop` the longest run at 222.0 CPU seconds.

### Switch bench

`benches/switch.tcl` is the command bench `switch`. It runs the clock switch with the ring buffer before it and the four-level spine after it, each loaded by its next stage. The ring buffer drives the switch and the divider, each acknowledge drives 1 fF, the synchroniser input of the logic, and the spine ends in the tile clock pin. The PLL input, the reference, `sel`, `rst_n` and `ref_lost` come from sources through 200 ohm with 20 ps edges, so that the bench places every edge and needs no ring. The ring-driven runs, with the duty at each N and the mismatch seeds, stay in the spine bench.

The decks are plain ngspice files in `benches/switch/`. The bench copies a deck into a run folder of its own and writes beside it `corner.sp`, which includes the corner's header, the cells and `spice/spine.sp`, and for the sequence `params.sp`, which sets the reset times `reset1` to `reset4` and the length `stop`. ngspice looks for a relative include in the working directory first and then beside the including file, so a deck runs as it stands with `ngspice -b DECK` from its run folder. Each deck ends its control section with `quit`, because ngspice in batch mode runs a deck with `.meas` lines once more after the control section.

| Run | Deck | Length | Cases |
|---|---|---|---|
| `probe` | `sequence.sp` | 3 ns | none; its `.meas` `pll_rise` gives a rising edge of the buffered PLL input, from which the resets are placed |
| `sequence` | `sequence.sp` | 87.5 ns | PLL input at 3.75 GHz, and at 2.0 GHz from 33 ns with the divider's modulus from 15 to 8. Resets with the PLL selected at 0.06, 0.3, 0.55 and 0.8 of a period after a rising edge, each held 1.6 ns. A request to the reference at 17 ns and back to the PLL at 19.3 ns while the move is pending. The move to the reference at 31 ns. A reset with the reference selected, 60 ps after its rising edge. A request to the PLL at 56 ns and back to the reference at 63.65 ns while the move is pending. The move to the PLL at 72 ns, with the reference stopped high at 77 ns and `ref_lost` at 82.2 ns |
| `start` | `start.sp` | 32.7 ns | Both enables set at power-up and cleared by reset at once. The ring's first narrow pulses of 30 to 115 ps, then 24 halves at 3.75 GHz, with the PLL enable set through its synchroniser. The ring stopped high and reset held until the held clear clears the PLL enable |

Each case is judged by the levels of `ack_pll` and `ack_ref` at fixed times after its event. The request back to the PLL must also pass one whole reference pulse to the spine end, and in the start the spine end must stay still until the ring starts. A case that fails fails the bench after the figures are printed. Every run is on the runner's ladder of 3 and 2 ps.

| Figure | Meaning |
|---|---|
| `held_clear_ns` | time from the reset with the ring stopped high to the fall of `ack_pll`, the start deck's `.meas` `held_clear` |
| `min_pulse_ps` | shortest pulse at the spine end over the sequence and the start, between crossings of half the supply. A pulse that does not reach 80% of the swing counts as no width |
| `probe_cpu_s`, `sequence_cpu_s`, `start_cpu_s`, `switch_cpu_s` | CPU seconds of each run and of the three, from the runner's process accounting |
| `wall_s` | wall time of the bench |

`switch.held_clear_ns` is held by the row `switch_held_clear` to at least 8.5 ns, two reference periods and 0.5 ns, and `switch.min_pulse_ps` by the row `switch_case_pulse` to at least 106.67 ps, 40% of the 3.75 GHz period. The fault `switch_enable_clear` is aimed at `switch_held_clear`.

Runs of `signoff sim signoff/kumex.toml switch --corner CORNER` with `KUMEX_JOBS=1`, one run at a time, gave these figures on the schematic netlists of the leaf cells, with the CPU seconds of each run from the runner's account. The faulted runs are the same command in a copy of the project with the patch of the fault `switch_enable_clear` applied and its netlists rebuilt.

| Corner | `held_clear_ns` | Shortest pulse, sequence | Shortest pulse, start | CPU, probe, sequence and start | CPU, all runs |
|---|---|---|---|---|---|
| tt_0p70v_25c | 11.15 | 132.8 ps | 121.0 ps | 6.4, 189.9 and 67.4 s | 263.7 s |
| ss_0p665v_125c | 13.83 | 129.6 ps | 122.7 ps | 10.5, 192.9 and 50.7 s | 254.1 s |
| ff_0p735v_m40c | 8.70 | 132.9 ps | 123.6 ps | 11.5, 221.3 and 53.2 s | 286.0 s |
| tt_0p70v_25c, fault | 0.055 | 93.2 ps | 121.0 ps | 7.4, 174.3 and 60.1 s | 241.9 s |
| ss_0p665v_125c, fault | 0.073 | 87.4 ps | 122.7 ps | 7.9, 187.8 and 48.0 s | 243.7 s |
| ff_0p735v_m40c, fault | 0.043 | 94.0 ps | 123.6 ps | 6.7, 184.7 and 50.5 s | 241.9 s |

Under the fault every reset with the PLL selected clears the PLL enable at once, so the reset 0.3 of a period after a rising edge cuts a high phase at the spine end, and with the ring stopped high the enable clears as soon as reset falls. Both rows fail at every corner. The cases' levels still hold, so the bench itself ends without an error. The divider, as the ring buffer's second load, is the largest block of the decks after the switch. The start deck without it took 32.7 s of CPU at tt_0p70v_25c in the spine bench before the start moved here.

The spine bench keeps the trim by calibration, the band search, the eight mismatch seeds and one transient driven by the transistor ring as the chip runs it. In that transient of 55 ns the switch moves the tile from the PLL to the reference at N = 15, N = 8 is loaded, the tile moves back to the PLL and to the reference again at N = 8, and after N = 15 is loaded it returns to the PLL. Each move is judged by the levels of `ack_pll` and `ack_ref`, and the duty at each N is read at the spine end once the tile runs on the PLL at that N. The spine bench's earlier sequence of 87.5 ns also held the cases that are now the switch bench's, with a 3 ns probe ahead of it to place the resets on the ring's edges, and the start. The same command for the spine bench, with `KUMEX_JOBS=1` and one bench at a time, gave these figures on the tree before the move and after it. The CPU seconds of the calibration alone, which the move leaves as it was, differ by up to 13% between the two runs at a corner with the load of the machine.

| Run | Shortest pulse, sequence | `min_pulse_ps`, worst print | `duty_pct`, 8 seeds | `duty_nominal_n15_pct`, `duty_nominal_n8_pct` | `pll_n15_ghz`, `pll_n8_ghz` | `spine_delay_ps` | `spine_cpu_s` |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, before | 129.8 ps | 121.1 ps, start | 47.17 to 50.76% | 49.75 and 50.38% | 3.710 and 1.978 | 135.6 | 666.8 |
| tt_0p70v_25c, after | 129.8 ps | 125.1 ps, seed | 47.17 to 50.76% | 49.75 and 50.38% | 3.711 and 1.977 | 135.5 | 520.1 |
| ss_0p665v_125c, before | 125.2 ps | 118.1 ps, seed | 45.08 to 50.13% | 48.56 and 49.57% | 3.724 and 1.987 | 188.8 | 582.5 |
| ss_0p665v_125c, after | 125.2 ps | 118.1 ps, seed | 45.08 to 50.13% | 48.56 and 49.57% | 3.726 and 1.986 | 188.8 | 439.9 |
| ff_0p735v_m40c, before | 131.1 ps | 122.8 ps, start | 48.06 to 50.90% | 49.95 and 50.86% | 3.704 and 1.976 | 99.1 | 883.3 |
| ff_0p735v_m40c, after | 131.1 ps | 126.2 ps, seed | 48.06 to 50.90% | 49.88 and 50.85% | 3.705 and 1.975 | 98.98 | 730.5 |
