# Bias start-up stays on

In the first beta multiplier the start-up sense node sat at 0.42 V at tt, so the kick device kept injecting current into the core. The output read 10.5 uA where the resistor carried 4.7 uA. With the core in weak inversion the sense node stayed at 0.25 V at ff and 0.32 V at ss cold.

The device that pulls the sense node low has its gate on the core's n gate, which sits near 0.3 V in weak inversion, and it lost against the pull-up.

The pull-up is now 800 nm long and the pull-down is an lvt device with 8 fins. The sense node sits below 7 mV at tt, ss, ff and both crossings, and the output is 3.0 uA at tt. From a supply ramped from 0 V in 100 ns, the core reaches its operating point within 70 ns at tt and ss. At ff the same transient stops on a time step that is too small with trap integration, and runs to the operating point with gear or with a 1 us ramp.

The bias with its Vgs/R loop keeps the same start-up. With `bias`, `tdc_dac` at trim 64, the filter bypass open and a 1024-fin tail at 0.35 V, the supply was ramped from 0 V in 1 us at tt (-40, 25 and 125 C), ss and ff at their own corners, ss at -40 C, ff at 125 C, ff at 125 C and 0.665 V, ss with rscale 0.85 and cscale 0.90, and ff with rscale 1.15 and cscale 1.10. The sense node sat at 3.3 to 6.9 mV in every case and the tail current reached its final value within 0.2% by 10 us. A 100 ns ramp stopped on a time step too small at the cold cases with trap and with gear, as before. Because the filter capacitor of `vtail` now goes to vss, `vtail` starts low and the tail carries 1.5 to 3.9 times its final current 1 us after the ramp until the filter has charged, unless `fast` closes the bypass.
