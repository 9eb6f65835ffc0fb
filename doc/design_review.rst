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
     - spine bench, start run with the ring held stopped, ``min_pulse_ps``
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

Cases L1 to L17 concern the first built loop, its netlists and its benches.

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
     - spine bench sequence with resets mid-clock in either selection, requests back during a pending switch at N = 8 and 15 and a reference lost mid-switch, ``switch_pulse``; own row ``switch_held_clear``; fault ``switch_enable_clear``; ``clock_handshake_tb``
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
     - ring bench settling after an 8 LSB trim step with and without the bypass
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
