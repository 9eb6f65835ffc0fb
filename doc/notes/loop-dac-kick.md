# Transistor run starts with the ring 1% slow after the dac switches on

In the first transistor run at tt the free-running ring ran at 3.716 GHz at the settled code 598, where the oscillator fit had measured 3.753 GHz. The fb period was 4.04 ns, so the run that should have started in lock drifted 40 ps a cycle and its error grew from the 50 ps step to 165 ps in ten cycles. The logic resets with every integral dac unit off and loaded the code through its clock burst at 0.3 to 0.4 ns. Between the operating point and 3 ns vtail rose from 0.2696 V to 0.2711 V. The units' switches couple their drains into vtail as they turn on, and the 300 kHz filter holds the charge for microseconds.

The bench now holds the dac controls at the preset code from the operating point and hands them to the logic at 0.8 ns, after the logic has loaded the same code, so no unit switches at the start. The free-running fb period is then 4.00 ns. The same coupling acts whenever the logic changes the code by many units, for instance on a change of N, and the model does not include it.
