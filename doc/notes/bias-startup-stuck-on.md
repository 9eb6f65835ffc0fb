# Bias start-up stays on

In the first beta multiplier the start-up sense node sat at 0.42 V at tt, so the kick device kept injecting current into the core. The output read 10.5 uA where the resistor carried 4.7 uA. With the core in weak inversion the sense node stayed at 0.25 V at ff and 0.32 V at ss cold.

The device that pulls the sense node low has its gate on the core's n gate, which sits near 0.3 V in weak inversion, and it lost against the pull-up.

The pull-up is now 800 nm long and the pull-down is an lvt device with 8 fins. The sense node sits below 7 mV at tt, ss, ff and both crossings, and the output is 3.0 uA at tt. From a supply ramped from 0 V in 100 ns, the core reaches its operating point within 70 ns at tt and ss. At ff the same transient stops on a time step that is too small with trap integration, and runs to the operating point with gear or with a 1 us ramp.
