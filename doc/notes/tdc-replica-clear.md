# The 32 C replica was not cleared between calibration measurements

The clear device of a delay unit had 4 fins. At tt, code 67, on one transient of the calibration circuit, the first replica delay was 4.01 ns and the second 0.685 ns, because the ramp still sat at 0.27 V when `even` rose again, and 0.43 to 0.46 V at the measurements after it. A calibration that steps on every decision then reads `early` on nearly every measurement and runs to the end of its range. The earlier benches took only the first measurement of a fresh transient, which starts from a discharged ramp, and did not see it.

The replica input is low for half a reference period, 2 ns, between two measurements. The clear device now has 40 fins in every delay unit, so that every unit keeps the same devices and the fixed delay still cancels in every difference. On the same transient at tt the ramp held 32 uV when `even` rose, and five consecutive replica delays were 4.022, 4.035, 4.038, 4.039 and 4.040 ns, the drift being the settling of `bias_tdc` from the operating point. The calibration bench now times a replica started from the cleared state against one held discharged, on the same edge after the calibration converges, as `replica_clear_error_pct`.
