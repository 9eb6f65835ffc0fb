# Bandwidth from the 3 ps step above 12 MHz at ff

In the whole run of `.ci/run` after the vtail filter's resistor went from 75 to 100 kOhm, the model bench at ff_0p735v_m40c gave a bandwidth of 12.43 MHz from the 3 ps step at N = 12 against the specification's 6 to 12 MHz. The 50 ps step at the same N gave 10.29 MHz, and beta there was 0.234. Over the 16 responses of each corner the bandwidth spread from 10.21 to 12.43 MHz at ff, 6.14 to 10.46 MHz at ss and 6.71 to 11.81 MHz at tt, where the run before the change gave 6.63 to 11.71 MHz over the three corners.

The 3 ps step lies inside the flash's dead zone of about half a step, 7.7 ps at ff, so only the proportional path answers it, from whatever standing phase error the loop rests at. That rest point moves with every small change of the fitted cells, here the unit current through the filter resistor's leakage drop, and the 3 ps response then crosses or misses the flash threshold. The small-step figure therefore scatters by about 2 MHz at a fixed beta. The row stands in the pending list with the figure, and so does the steering fault that it was to catch, since a row that fails without the fault cannot catch it. The measurement needs a step response that does not depend on the rest point, for example the mean of several responses started at spread phases, before the row can be judged.

The bandwidth and peaking now come from a sinusoidal phase modulation of the reference at seven frequencies from 2.0 to 15.6 MHz, measured by lock-in against the unmodulated run (design review M1 and Q2). Its amplitude puts the error that the TDC sees at two flash steps, so the integral path acts at every point and the figure no longer depends on where the loop rests. With the response runs alone (`KUMEX_MODEL_SCOPE=none KUMEX_JOBS=2 signoff sim signoff/kumex.toml model --corner CORNER`), the bandwidth over N was 10.09 to 10.35 MHz at tt, 9.13 to 9.59 MHz at ss and 10.47 to 10.78 MHz at ff, and the peaking 1.21 to 1.47 dB, within 0.5 MHz and 0.05 dB of the loop in discrete time with the same beta, rho and a latency of three cycles.
