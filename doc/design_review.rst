Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a failing case worked through the plan by hand. The fix was taken into the design, and the last column names the test or run that covers it. A finding whose test is not built yet stands in ``signoff/pending`` until it is.

A second reading of the plan against the specification gave three more cases, S1 to S3. Each was checked by the shortest simulation that shows it, where the part exists, and each holds for the design as built.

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
     - The loss detector runs in the fb domain, armed in lock and masked during an N change. Its flag gates the PFD, restores the DAC code of four cycles earlier and moves the switch to the PLL without waiting for a reference edge.
     - not built yet (model reference-loss runs, logic bench)
   * - R2
     - Band search counts fb with the 250 MHz reference. Near the target fb is itself near 250 MHz, so bands far apart alias to the same count and the search ends at the fastest band.
     - blocks relock and cold start
     - A Gray-coded counter in the fb domain counts over a synchronised reference window.
     - not built yet (logic bench cold start, model cold start)
   * - R3
     - A ring tail mirrored from a beta multiplier with an ideal resistor follows 1/R^2 and temperature. At the fast-cold crossing the top band falls near 2.4 GHz and at the slow-hot crossing the bottom band stays near 2.5 GHz.
     - blocks band_low and band_high
     - The ring tail mirrors the trimmed TDC bias, whose I/C the calibration ties to Tref. Bands are searched after calibration.
     - ring bench at three corners, trim found by bisection on the transistor bbpd
   * - R4
     - Bias device noise reaches every tail, steering and DAC device through vtail, about 5 ps from 100 kHz to 125 MHz.
     - blocks jitter
     - An RC low-pass near 300 kHz on vtail, placed at the output of tdc_dac so that ring, steering and DAC share it.
     - ring bench, ``vtail_rejection_db`` at 10 MHz
   * - R5
     - Steering switches a share of the tail only, while the DAC adds up to 25% more current, so the proportional gain falls with the DAC code and the bandwidth leaves 6 to 12 MHz at some N.
     - blocks bandwidth
     - Steering takes a fixed share of the whole ring current, the DAC's share included.
     - ring bench, ``steer_low_pct``, ``steer_mid_pct``, ``steer_high_pct`` and ``steer_spread_pct``
   * - R6
     - With zero error on a flash decision threshold, the lock code dithers by half a step and the integral path adds bang-bang gain, raising the peaking to 2.9 dB.
     - blocks peaking
     - A mid-tread flash, so that code 0 covers half a step either side of zero error.
     - tdc bench, ``zero_code``, ``code_plus_0p4`` and ``code_minus_0p4``
   * - R7
     - The trim sets the 32 C replica, but flash nodes carry device capacitance that moves with process while ideal C moves with cscale. At ff the eight-stage line is off by about 1.15 flash steps.
     - blocks tdc_flash at ff
     - One C unit is the load of eight flash nodes, of the same devices and ideal C, so that one trim sets both.
     - tdc bench at three corners and 8 seeds, ``flash_error_steps``
   * - R8
     - A whole transistor settle from a 100 ps error needs about 300 ns, over 30 minutes a corner at 1 ps steps.
     - costs schedule
     - The two-run loop bench: a settling run with oscillator and divider behavioural and fitted at the corner, then ten reference cycles on transistors alone, started in lock.
     - loop bench, ``settle_cpu_s`` and ``transistor_cpu_s``
   * - R9
     - The clock switch has no reset, so its enables power up at random and the tile sees the ring's first narrow pulses or the OR of two beating clocks.
     - blocks switch_pulse at power-on
     - An asynchronous reset clears both enables without a clock.
     - spine bench, start run with the ring held stopped, ``min_pulse_ps``
   * - R10
     - After cold start only the current N is locked. The others hold a mid code up to 3.9% off, an N change leaves the extension off and relock takes 2.2 us.
     - blocks relock
     - Cold start locks each N briefly and stores band and code. An N change turns the extension on, shifts the stored code by the drift of the current N and searches the neighbouring band if the code leaves the middle half.
     - not built yet (model relock over every change of N)
   * - R11
     - Without cross or timer an edge is placed only to a time step, and uniform small steps make the model's scenarios cost about 5.5e7 steps a corner.
     - costs schedule
     - The oscillator model emits the divided edge and limits its step only near each predicted edge.
     - not built yet (model bench CPU time)
   * - S1
     - Calibration runs only at start-up. When the die warms after calibration at a held trim, the unit current rises and the ring speeds up by more than the integral DAC can take back, so lock is lost with the tile on the PLL. Every corner row still passes, because each corner is trimmed afresh.
     - blocks lock in operation
     - Measured and holding: at tt, trim 67, the ring moves by +31.6% at 125 C and -20.7% at -40 C at a held trim, against 8.4% of DAC range either side of mid code. The fix is logic that repeats the calibration in lock when the code leaves the middle half of the DAC, with the tile on the reference while it runs. It comes with the sequencer.
     - drift study (``make drift``); open in ``signoff/pending``
   * - S2
     - The reference stops during a change of N, while the loss detector is masked and the sequencer that would lift the mask is clocked by the reference. The tile stays on a stopped clock for good.
     - blocks refloss_flag
     - The detector stays armed through an N change and times reference edges in fb cycles, with a threshold from the N being loaded. On the flag the PFD is gated, the loaded N, band and code are kept and the switch moves to the PLL through ``ref_lost``, none of it waiting for a reference edge. The switch's ``ref_lost`` input is built and run in the spine bench.
     - not built yet (logic bench and model reference-loss run during an N change)
   * - S3
     - Device mismatch at a mid-code carry of a binary integral DAC swaps about a thousand units at once, so the step has a sigma of about 10 LSB and adds several ps rms of jitter through the sigma-delta.
     - blocks jitter
     - The DAC is segmented, 31 unary units of 32 LSB above a 5-bit binary part. The carry still sets one unary unit against the binary part and its mirror, and the worst step over 8 seeds stays near 10 to 14 LSB. Feeding the binary part from the unary unit that turns on next would remove both terms. The bound of 4 LSB keeps the carries near 1 ps rms.
     - dac bench, ``carry_step_lsb`` against the project's row ``dac_carry``; open in ``signoff/pending``
