# vtail settles slowly with the bypass closed

With the filter resistor bypassed, `vtail` and its capacitor of 10 to 18 pF are driven by the unit diode alone. In the first design that was one agreed unit diode (pmos_rvt, l=40n, 4 fins) at about 12.5 uA. In the ring bench at tt, trim 74, band 6 and code 650, a step of 8 LSB up to the trim moved the ring from 3.904 GHz to 3.776 GHz over 150 ns and was still moving by 0.05% per 5 ns window at the end of the run, a time constant of about 90 ns. Without the bypass the same step gave a time constant of about 1.4 us.

The diode's 1/gm, about 6 kOhm, set the time constant. The sum is now mirrored four times over into four unit diodes in parallel (16 fins, 4 I_unit), which keeps `vtail` at the same level and quarters 1/gm, and the transmission gate across the resistor is 64 fins of each type. In an operating-point and transient run of `bias` and `tdc_dac` with the ring tail and the DAC's unary units as load at tt, the tail current then settled to 57% of a 2.6% trim step 20 ns after the step and to 97% after 80 ns with the bypass closed, a time constant of about 24 ns, and to 36% after 380 ns with it open. The extra 37 uA flows only in the bias branch.
