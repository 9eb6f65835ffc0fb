Design review
=============

Each finding below is a failing case of the design against the specification, with the fix taken into the design and, in the last column, the test or run that covers it. A finding whose fix or test is not built yet stands in ``signoff/pending`` until it is.

Architecture
------------

Cases R1 to R11 and S1 to S3 concern the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference is lost in lock at N = 15. The fb edge sets DN and no reference edge clears it, while freeze, restore and PFD gating sit in logic clocked by the lost reference. DN stays on and the output falls by about 16% for the whole 2 us. A loss during an N change leaves the tile on a stopped clock.
     - blocks refloss_hold
     - The loss detector counts ring cycles between reference edges in its own clock domain and stays armed through every N change and band search (S2, P4). Its flag gates the PFD, holds the DAC code of four cycles earlier and moves the switch to the PLL without waiting for a reference edge.
     - logic bench cases ``loss_in_lock`` and ``loss_in_change``; model bench loss runs in lock, during N changes and during band searches, rows ``refloss_flag`` and ``refloss_hold``
   * - R2
     - Band search counts fb with the 250 MHz reference. Near the target fb is itself near 250 MHz, so bands far apart alias to the same count and the search ends at the fastest band.
     - blocks relock and cold start
     - A Gray-coded counter in the fb domain counts over a synchronised reference window.
     - ``band_search_tb``; logic bench cold starts at N = 8 and 15
   * - R3
     - A ring tail mirrored from a beta multiplier with an ideal resistor follows 1/R^2 and temperature. At the fast-cold crossing the top band falls near 2.4 GHz and at the slow-hot crossing the bottom band stays near 2.5 GHz.
     - blocks band_low and band_high
     - The ring tail mirrors the trimmed TDC bias, whose I/C the calibration ties to Tref. Bands are searched after calibration.
     - ring bench at three corners; the crossings are open in ``signoff/pending``
   * - R4
     - Bias device noise reaches every tail, steering and DAC device through vtail, about 5 ps from 100 kHz to 125 MHz.
     - blocks jitter
     - An RC low-pass on vtail at the output of tdc_dac, shared by ring, steering and DAC (resized under L3).
     - ring bench, own row ``vtail_rejection``; the bias line of the jitter estimate
   * - R5
     - Steering switches a share of the tail only, while the DAC adds up to 25% more current, so the proportional gain falls with the DAC code and the bandwidth leaves 6 to 12 MHz at some N.
     - blocks bandwidth
     - Steering takes a fixed share of the whole ring current, the DAC's share included.
     - ring bench, own row ``steer_spread``; model bench beta and ``bandwidth`` at every N
   * - R6
     - With zero error on a flash decision threshold, the lock code dithers by half a step and the integral path adds bang-bang gain, raising the peaking to 2.9 dB.
     - blocks peaking
     - A mid-tread flash, so that code 0 covers half a step either side of zero error.
     - tdc bench, own rows ``flash_zero_code``, ``flash_code_plus_0p4`` and ``flash_code_minus_0p4`` for each seed (the last two open); model bench ``peaking`` with 3 ps and 50 ps steps
   * - R7
     - The trim sets the 32 C replica, but flash nodes carry device capacitance that moves with process while ideal C moves with cscale. At ff the eight-stage line is off by about 1.15 flash steps.
     - blocks tdc_flash at ff
     - One C unit is the load of eight flash nodes, of the same devices and ideal C, so that one trim sets both.
     - tdc bench at three corners and 8 seeds, ``flash_error_steps``; with the summed bias the delay unit's output inverter grew fourfold to keep it
   * - R8
     - A whole transistor settle from a 100 ps error needs about 300 ns, over 30 minutes a corner at 1 ps steps.
     - costs schedule
     - The two-run loop bench: a settling run with the oscillator and divider behavioural and fitted at the corner, then ten reference cycles on transistors alone, started in lock.
     - loop bench, ``settle_cpu_s`` and ``transistor_cpu_s``
   * - R9
     - The clock switch has no reset, so its enables power up at random and the tile sees the ring's first narrow pulses or the OR of two beating clocks.
     - blocks switch_pulse at power-on
     - An asynchronous reset clears both enables without a clock.
     - switch bench, start run with the ring held stopped, own rows ``switch_case_pulse`` and ``switch_held_clear``
   * - R10
     - After cold start only the current N is locked. The others hold a mid code up to 3.9% off, an N change leaves the extension off and relock takes 2.2 us.
     - blocks relock
     - Cold start locks each N briefly and stores band and code. An N change turns the extension on, shifts the stored code by the drift of the current N and searches the neighbouring band when the code comes within 64 LSB of either end.
     - logic bench N changes and cases ``neighbour_low`` and ``neighbour_high``, which take the neighbouring band on a change of N; model bench ``relock`` over every change of N; the neighbouring band on relock is reached by no case yet
   * - R11
     - Without cross or timer an edge is placed only to a time step, and uniform small steps make the model's scenarios cost about 5.5e7 steps a corner.
     - costs schedule
     - The oscillator model emits the divided edge and limits its step only near each predicted edge.
     - model bench CPU time by scenario
   * - S1
     - Calibration runs only at start-up. When the die warms after calibration at a held trim, the ring speeds up by more than the integral DAC can take back, so lock is lost with the tile on the PLL.
     - blocks lock in operation
     - A bias close to zero temperature coefficient (L4), and the recalibration backstop in the logic when the code comes within 64 LSB of either end of the DAC. With the summed bias the held-trim drift at tt is still +11.8% at 125 C and -4.4% at -40 C against 7.15% of DAC range.
     - drift study (``make drift``); logic bench case ``backstop``, which fires at N = 15 after a change to a neighbouring band; open in ``signoff/pending``
   * - S2
     - The reference stops during a change of N, while the loss detector is masked and the sequencer that would lift the mask is clocked by the reference. The tile stays on a stopped clock for good.
     - blocks refloss_flag
     - The detector stays armed through an N change and band search. On the flag the PFD is gated, the loaded N, band and code are kept and the switch moves to the PLL through ``ref_lost``.
     - logic bench case ``loss_in_change``; model bench loss 0.3 us into a change to 8 and to 15
   * - S3
     - Device mismatch at a mid-code carry of a binary integral DAC swaps about a thousand units at once, so the step has a sigma of about 10 LSB and adds several ps rms of jitter through the sigma-delta.
     - blocks jitter
     - The DAC is segmented. The carry still sets one unary unit against the binary part and its mirror, and feeding the binary part from the next unary unit (L7) is not built yet.
     - dac bench, own row ``dac_carry``, open; the carry line of the jitter estimate

First built loop
----------------

Cases L1 to L18 concern the first built loop, its netlists and its benches.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 32 C replica is not cleared between calibration measurements, so the second measurement of a transient reads far short and at ss the calibration runs to the end of its range. The benches judged only the first measurement of a fresh transient.
     - blocks tdc_range, tdc_flash, cold start
     - The clear of every delay unit is 40 fins. Every bench finds its trim with the calibration logic itself, as consecutive bbpd decisions on one transient, and the tdc rows are judged at the code it converges to.
     - tdc bench, own row ``replica_clear``; ``trim_calibration_tb``
   * - L2
     - The extension stops on ref AND fb, but fb is high for one ring period, so with fb 1 ns early the sample clock never fires and ``region`` keeps the last cycle's value.
     - blocks relock, cold start
     - Edge-set latches start and stop the extension and are cleared by the TDC's own sample.
     - tdc bench, own rows ``extension_region_*`` and ``extension_sign_*`` at 0.5, 1 and 2 ns either way
   * - L3
     - The 5 MOhm vtail resistor puts 287 nV/rtHz on every tail gate, estimated at 5 to 9 ps rms through the loop.
     - blocks jitter
     - 100 kOhm times rscale with 3.3 to 23 pF of n gate capacitance to vss, and a bypass switch closed by ``fast``.
     - ring bench, own row ``vtail_rejection``; vtail line of the jitter estimate
   * - L4
     - The PTAT bias raises the unit current by 39.5% from 25 to 125 C, so at a held trim the ring leaves the DAC range with temperature.
     - blocks lock in operation, crossings
     - A PTAT current and a Vgs/R current summed. The held-trim drift is reduced but not to the ring's own temperature coefficient.
     - drift study at tt; open in ``signoff/pending``
   * - L5
     - At ss the tail and DAC units lose 6.8% of their current per 20 mV of ring_top, so the DAC gain is 50% low and supply pushing is large.
     - blocks bandwidth, relock at ss
     - The integral gain is set at each corner from the DAC gain measured at the lock code. The headroom rule itself comes with the DAC rework (P3).
     - loop bench gain from the measured DAC gain; the ring bench prints the stack at 3.75 GHz and the DAC gain at the target code (``ring-stack``, ``ring-dac-gain``); the headroom is not built yet
   * - L6
     - DAC units are switched off, so a unit's drain kicks vtail through Cgd when it turns on.
     - blocks relock, jitter
     - Steer each unit between ring_top and a dump node at the same voltage.
     - not built yet; the dac bench prints the vtail kick at the mid carry in both directions on one transient (``dac-kicks``)
   * - L7
     - The carry fix of S3 needs equal drain voltages in both states, a switchable 32nd unit and a bench that also sees the binary mid transitions.
     - blocks jitter, dac_carry
     - Complete the fix on all three points.
     - not built in the cell after four recorded attempts; the dac bench covers every unary carry and every binary mid transition over 8 seeds (``dac-mids``, ``dac-steps-mid``); ``dac_carry`` open
   * - L8
     - Reset asserted just after a PLL edge cuts the high phase to a runt, and ``ack`` reports only the PLL enable.
     - blocks switch_pulse
     - Reset enters each synchroniser as a withdrawn request, so a running clock's enable clears on its own falling edge, and a held clear made from a delayed ``rst_n`` clears a stopped clock's stages. The switch reports ``ack_pll`` and ``ack_ref``.
     - switch bench sequence with resets mid-clock in either selection, requests back during a pending switch at N = 8 and 15 and a reference lost mid-switch, own rows ``switch_case_pulse`` and ``switch_held_clear``; fault ``switch_enable_clear``; ``clock_handshake_tb``; the spine bench's ring-driven moves both ways at N = 15 and 8, ``switch_pulse``
   * - L9
     - Paired loop decks fell back to different time steps independently, which moved the fb period by about 16 ps over ten cycles.
     - blocks model_agreement
     - Every paired deck at a corner runs with one time step and one reference shape, and a retry changes the pair together.
     - loop bench, ``settle_step_ps`` and ``pair_step_ps`` printed with the figures
   * - L10
     - The ten-cycle run counted slips in half a period, so a divider miscount or wrong-sign steering passed, and a correction of -0.01 ps passed the sign row.
     - blocks lock_count, lock_sign
     - The step-free run is judged at every edge, and the first correction must lie within 0.5 to 1.5 times beta times the step.
     - loop bench, own row ``lock_correction``
   * - L11
     - The settling run starts at the fitted lock code, so integral gains of 0.5 to 4 times the design all pass.
     - blocks relock, bandwidth
     - A second settling case starts 32 LSB off the fitted code and runs until the logic's lock detector declares lock.
     - loop bench, ``phase_error_ps`` and ``cycle_slips`` of both cases; the model runs do not start off the code yet
   * - L12
     - The settling run's behavioural block replaced steering, DAC and ring buffer too, and left the PFD unloaded.
     - blocks honesty of the lock rows
     - A current-controlled oscillator at the ring's rail, so that tail, steering and DAC stay transistors and the PFD drives the real steering gates.
     - loop bench settling runs; the datasheet names the behavioural blocks of each run
   * - L13
     - Mismatch benches took the worst over their seeds themselves, so per-seed values never reached the report.
     - blocks honesty of every mismatch row
     - Print each figure once for each seed.
     - tdc, dac and spine benches
   * - L14
     - The figures that cover R4, R5 and R6 were printed but bound by no row, so losing the vtail filter passed CI.
     - blocks jitter, peaking
     - Rows of the project's own on those figures, the flash codes read for each seed as the logic reads them.
     - own rows ``vtail_rejection``, ``steer_spread``, ``flash_zero_code``, ``flash_code_plus_0p4``, ``flash_code_minus_0p4``
   * - L15
     - In lock the integral path rests anywhere in the dead zone, held by a static UP or DN pulse, which gives a reference spur and idle tones.
     - blocks ref_spur, jitter
     - Record the sigma-delta output and the whole accumulator, load the whole accumulator into the ten-cycle run, and measure the spur.
     - loop bench, ``ref_spur_dbc`` (stretch); ``rtl-accumulator``, ``rtl-sigma-delta``
   * - L16
     - The ngspice abort scan had no test, the time-step retry was written four times, and one mismatch writer took one fin for a missing size.
     - blocks every bench's honesty
     - One runner with one retry, one mismatch writer that refuses a missing size, and a test with a stand-in ngspice.
     - one retry rule, ``spice::ladder``, and one pool, ``spice::parallel``, in the runner; tests with a stand-in ngspice that aborts and exits 0 (``spice-abort-exit-zero``, ``spice-abort-step-line``); ``spice::mismatch`` refuses a missing size and serves the tdc and dac benches; the loop bench keeps its own pool and retries
   * - L17
     - The spine's duty and runt figures come from an ideal trapezoid, not the ring's waveform.
     - blocks duty, switch_pulse
     - Drive the spine bench from the ring at each corner.
     - spine bench, driven by the transistor ring at the corner's calibrated trim and lock codes at N = 15 and 8
   * - L18
     - No level held the calibration detector, and early, ack_ref and the ring clock ended inside loop, so joined logic could not calibrate or finish a move.
     - blocks cold start
     - Detector inside loop, the three nets ports.
     - row ``loop_calibration``; test ``top-logic-inputs``

Changed architecture
--------------------

Cases P1 to P5 concern the architecture as changed for the findings above, checked against the built design's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The middle half of the DAC spans about one band step, so some targets fit no band, and the held-trim drift moves the code across its ends.
     - blocks lock in operation
     - The band search takes the neighbour whose lock code lies nearer mid code, the backstop fires within 64 LSB of either end with hysteresis, and the DAC span grows to a band step plus twice the held-trim drift.
     - ``band_search_tb`` and the logic bench ``backstop`` case; the wider DAC is not built yet
   * - P2
     - A vtail filter near 150 kHz settles in about 1 us, so band search after a calibration reads a band slow.
     - blocks cold start, backstop
     - A switch across the filter resistor, closed by ``fast`` while the trim moves and for 1 us after. The model keeps the RC and the switch.
     - settling after an 8 LSB trim step with and without the bypass, in the bench ``ring_settling`` (``make ring-settling``)
   * - P3
     - 0.2 V across every tail and DAC unit at ss leaves too little for steering and rail.
     - blocks band_high at ss or the headroom rule
     - The rule becomes a current ratio: at least 95% of the diode-referenced current at ss with the DAC at full code.
     - not built yet
   * - P4
     - A loss detector counting fb cycles cannot flag within two reference periods, because fb does not scale with N during a search.
     - blocks refloss_flag
     - Count ring cycles between reference edges and flag at ceil(1.5 N), with the limit capped during a band search.
     - ``loss_detector_tb``; logic bench loss cases; model bench loss during the band searches at N = 8 and 15
   * - P5
     - A replica residual of 10 mV is a head start of about 130 ps, which the calibration absorbs and the bench cannot see.
     - blocks tdc_range, tdc_flash at ff
     - The clear is specified as a delay error of at most 0.3% of Tref against a fully discharged replica, in the transient of the converged calibration.
     - tdc bench, own row ``replica_clear``

Second landing
--------------

Cases M1 to M22 and Q1 to Q5 concern the design as it stood at its second landing and the plan as changed for them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The 3 ps step of the model's phase response lies inside the flash's dead zone, the 50 ps response is divided by its own final value, and the model's 10 fs reference edges were stepped over by the solver. Hand analyses in discrete time give 9.8 to 10.5 MHz and 1.4 to 1.5 dB near 3 MHz at tt against the bench's 9.0 to 10.2 MHz and 0.35 dB.
     - blocks bandwidth, peaking, the steering fault
     - A sinusoidal phase modulation of the reference at seven frequencies from 2.0 to 15.6 MHz at every N, read by lock-in against the unmodulated run, beside the loop in discrete time from the fitted gains. Every model run takes its reference from a piecewise linear source with edges of at least 1 ps, and a run with an edge off its schedule fails.
     - model bench rows ``bandwidth`` and ``peaking`` at every N and corner; tests ``model-lockin-*``, ``model-crossing-*``, ``model-discrete-*``, ``model-schedule-*``, ``model-edges-*`` and ``model-check-reference*``; the release fault ``steering_share_fins``, caught by ``peaking`` at ss
   * - M2
     - The jitter estimate shapes the ring-side sources with the linear integral gain, while in lock the flash reads 0 and the integral path is idle. With the proportional path alone the total reaches about 5.1 ps at tt and ff (estimate), and the ring lines imply an oscillator figure of merit beyond what rings reach.
     - blocks jitter
     - A model run with seeded noise sized from the budget's device noise, through the behavioural TDC and the RTL's integral path, read from 5000 fb edges. The budget samples the ISF at 16 phases and the noise at 24, prints its total at half that density too, and prints the ring's figure of merit.
     - model bench row ``jitter`` from the noise run at N = 15 and every corner; ``make jitter-crossing``; tests in ``noise_run.test``
   * - M3
     - ``model_agreement`` compares the loop bench's own model over ten cycles with a 20% allowance, which a model 36% low or 50% high in bandwidth passes. The model that decides bandwidth, relock and loss is never compared with transistors.
     - blocks model_agreement
     - The loop bench fits the model bench's model itself and runs it from the start of each settling run, the phase step and the start 32 LSB off, over at least 60 cycles. The model's first correction to the UP and the DN step is held within 10% of the ten-cycle transistor runs'.
     - loop bench rows ``model_agreement`` and ``model_correction``; tests ``model_difference-*``, ``correction_error-*``, ``model_result-*`` and ``model_lock_code-*``
   * - M4
     - The model is fitted at trim 72 and its band, not at the corner's calibrated trim.
     - blocks bandwidth, relock at ss and ff
     - The fit finds the model's trim from the unit delays, then measures the DAC codes and steering at that trim and its band of N = 15.
     - model bench figures ``trim`` and ``fit_band``; model test of the model's trim
   * - M5
     - The ten-cycle transistor run may not start in lock, the step-free error is bound by no row, and only an UP step is run.
     - blocks the lock rows
     - The lock code is searched with the PFD and steering working at zero error, and the bench fails when the search ends above 1.5 ps a cycle. The step-free run's largest error is bound by a row, and a DN step runs beside the UP step.
     - loop bench rows ``lock_step_free``, ``lock_sign`` and ``lock_correction`` for both steps; tests ``lock_search-*``, ``zero_error_drift-*`` and ``placement-*``
   * - M6
     - The spur method's own floor lies 5 dB below the figure, and the spur is read at the switch output rather than at the tile.
     - blocks ref_spur
     - The ten-cycle decks load the switch output with the spine's first buffer, the spine runs in a deck of its own from the recorded switch output of the step-free run, and the spur at the tile is printed with the same fit at frequencies beside the reference.
     - loop bench row ``ref_spur`` and figure ``ref_spur_floor_dbc``; tests ``spur_floor-*``, ``sideband-known`` and ``spine_deck-*``
   * - M7
     - The loop and model benches read ngspice's total analysis time, which is elapsed time, as CPU time, so their CPU tables swell with the machine's load.
     - costs schedule
     - Every CPU figure comes from the runner's account of its child processes.
     - ``spice::finish`` and ``spice::spent``; tests ``spice-progress`` and ``spice-cause-cpu-limit``; the loop and model benches' CPU figures
   * - M8
     - From a checkout whose path holds a capital letter, ngspice lowercases the logic's path, d_cosim opens nothing and the run goes on without its logic.
     - blocks every co-simulated row
     - The runner links the compiled logic into every run folder by its lower-case name, and a run whose log shows an input it could not open fails and is stopped at once.
     - runner tests ``spice-cosim-capitals-linked``, ``spice-cosim-capitals-path`` and ``spice-unopened-input``; the whole run from a clone whose path holds capitals
   * - M9
     - A reference lost on the edge that loads a new N holds the new N's code in the old band (3.109% over 2 us at tt).
     - blocks refloss_hold
     - Load the held code on the edge that applies the band.
     - not built yet
   * - M10
     - After the flag a returning reference still moves band, N and the band search.
     - blocks refloss_hold
     - The flag freezes band, N and the search, and the model gains an event that resumes the reference.
     - not built yet
   * - M11
     - A move to the reference withdrawn after the reference synchroniser's first stage leaves both enables set, and a 55 ps pulse reached the tile at N = 8.
     - blocks switch_pulse
     - Each request waits until every stage of the other synchroniser is clear.
     - not built yet
   * - M12
     - The duty is read while the ring buffer's self-bias still settles.
     - blocks duty
     - Read each seed after the bias has settled, at the buffer, the switch output and the tile.
     - not built yet
   * - M13
     - The flash zero rests on one inverter's delay cancelling a flop's setup, and its offset under mismatch moves the codes at plus and minus 0.4 step.
     - blocks the flash code rows, peaking
     - Set the zero by matched paths, and widen the inner thresholds or trim the offset.
     - not built yet; the flash code rows stand in ``signoff/pending``
   * - M14
     - The replica clear's error grows about ten times faster than its RC, leaving a margin of 12%.
     - blocks tdc_range
     - A longer clear or a larger clear device, timed at every seed.
     - not built yet
   * - M15
     - From trim 0 the calibration needs about 107 decisions against a bound of 100, and the logic fails on stepping into 127.
     - blocks cold start
     - Fail only when a step would leave the range, bound the decisions by the distance plus 40, and calibrate from both ends.
     - not built yet
   * - M16
     - The DAC carry is unit and mirror mismatch, and the binary part's NMOS sink mirror adds a systematic step at ss.
     - blocks dac_carry, jitter
     - The binary part from the units' PMOS device, and units sized for the mismatch or the binary part fed from the next unit.
     - open until the DAC rework lands; ``dac_carry`` stands in ``signoff/pending``
   * - M17
     - At ss the tail and the DAC units give 61 to 74% of their diode-referenced current.
     - blocks bandwidth and relock at ss
     - Find the headroom and print the share at ss at full code as a row.
     - open until the DAC rework lands
   * - M18
     - The held-trim drift is the ring's own, with a flat tail current.
     - blocks lock in operation
     - A bias whose current follows what the ring needs over temperature.
     - not built yet; ``temperature-recalibration`` stands in ``signoff/pending``
   * - M19
     - When the vtail bypass opens the tail creeps 0.71% over 4 us while the band search starts.
     - blocks cold start, stored codes
     - Wait until vtail settles or remove the offset, and print the creep.
     - the sequencer's ``FILTER`` wait of 2250 cycles after the bypass opens, checked by ``kumex_logic_tb``; the creep as a ring bench figure is not built yet
   * - M20
     - Faults rerun long benches for verdicts known in advance, and over half of the ring bench's transistor time fed no row.
     - blocks every later landing
     - The clock switch's fault runs on the short ``switch`` bench, the steering fault, which reruns the whole model bench at three corners, runs with ``--release`` only, deck groups that feed no row run as make targets (``make ring-settling``, ``make tdc-nominal``), and every bench's runs share the machine's cores through the runner.
     - whole-run CPU table in the README, from process accounting; runner tests ``spice-pool-machine``, ``spice-pool-machine-none`` and ``spice-pool-reserve``
   * - M21
     - The benches' own time limits sat close to their wall time, so the verdict depended on the machine's load.
     - blocks every landing on a busy or smaller machine
     - Each bench's limit is at least twice its wall time in the whole run, runs stop at CPU limits that load does not move, and the README prints both times.
     - whole-run table of wall and CPU time per bench in the README
   * - M22
     - ``make lock`` printed nothing for 30 minutes, and the committed lock transient was not drawn from the tree.
     - blocks the datasheet
     - The runner prints one line a finished deck, and the plot is redrawn from this tree.
     - ``make lock`` on this tree
   * - Q1
     - A tail current that rises with temperature adds to the ring's held-trim drift.
     - blocks lock in operation
     - The tail current falls by about 9 to 10% from 25 to 125 C at tt.
     - not built yet
   * - Q2
     - A 25 to 40 ps modulation does not reach the integral path near the peak, where the TDC sees a third of it.
     - blocks peaking
     - Set the amplitude so the TDC's error is about two steps beyond the dead zone, and print the error and the share of code-0 cycles.
     - model bench figures ``modulation_error_ps`` and ``modulation_zero_share``; test ``model-modulation-plan``
   * - Q3
     - A 60-cycle all-transistor comparison would cost an hour a run.
     - blocks CI
     - Compare the model with the settling decks and hold the oscillator to the ten-cycle run by its first correction.
     - loop bench rows ``model_agreement`` and ``model_correction``
   * - Q4
     - The jitter budget's total was stale, about 5.1 ps at tt and 5.5 at ff with the integral path idle.
     - blocks jitter
     - The carry rework, and the vtail corner below 100 kHz at every corner and crossing.
     - the vtail capacitor and the wait after the bypass opens (ring bench figures at the corners, ``make crossings``); the carry rework is open with M16
   * - Q5
     - A reference lost during the lock count of a neighbour-band change returns the DAC to the loaded code, about +4.2%.
     - blocks refloss_hold
     - Once the relock has turned the extension off, hold the code of four cycles earlier.
     - not built yet
