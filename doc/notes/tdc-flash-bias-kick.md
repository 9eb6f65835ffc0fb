# Flash units pull the shared bias when they start together

With 500 fF on `bias_tdc`, the flash line at ff measured 14.0 ps a step against a C unit of 123 ps, 0.8 steps short over eight steps. With 3 pF in a test copy the same line gave 15.9 ps a step.

Each unit's current source sees its drain fall by about half a volt when the switch closes, and its gate-drain capacitance pulls the shared gate. Nine flash units start on the same edge, so the kick is nine times that of the replica, which runs alone during calibration, and the short flash ramps see more current than the long replica ramp.

`bias_tdc` now has its own diode of the current-source geometry in `tdc_dac` and 2 pF to vdd, scaled by cscale.
