# The model's first correction misses the transistors' by more than 10%

The loop bench holds the model bench's model to the ten-cycle runs on transistors alone by its first correction to 50 ps steps, within 10%. At tt the model gave -13.48 ps to the UP step against -11.47 ps on transistors, and 11.46 ps to the DN step against 13.09 ps, 17.5% and 12.5% off. At ss the two were 11.3% and 6.8% off, and at ff 35.7% and 13.4%.

Two causes were found. The model applied no divider delay, so an UP pulse that ends on an fb edge moved that edge in the model, while on transistors the edge comes from a ring edge before the pulse began. In the loop bench's model run with the UP step at tt, the fb edge placed 50 ps late read a first phase error of 44.5 ps, and the UP correction included that move. With DN the edge does not move, and the transistor loop corrects 1.133 times beta times the step, where the model's PFD and steering give 0.99 of it. The same first edge is the largest difference in the comparison with the settling runs from the lock code (14.0 ps of the 100 ps step at tt).

## Attempt 1: the divider delay in the model

The module gives its excess phase at a port, the ring subcircuit returns it through a lossless line of the fitted divider delay, and the module draws the fb edge from the returned phase (the model reference, section Divider delay). A steering pulse inside the delay before an fb edge now moves only the next edge. The model's three correction runs of the loop bench at tt, taken from a loop bench run on the tree before and rerun with the delay, gave a first phase error of 48.8 ps for the fb edge placed 50 ps late, where it was 43.8 ps without the delay. The UP correction became -10.63 ps against the transistors' -11.47 ps, 7.3% off. The DN correction stayed at 11.45 ps, 12.5% off, because the DN pulse starts on the fb edge.

ngspice's lossless line sets a breakpoint one delay after each time point at which its input's slope changes by more than its tolerances, and the delayed phase changes its slope at every steering pulse and DAC step. With the default tolerances the logic bench's runs took more than five times their CPU. The operation case at the nominal set took the same CPU as without the delay over its first 12 us, and had not ended after 257 CPU s where it takes 72.0 s without the delay. The line now runs with its breakpoint tolerances at 1e9, and ngspice interpolates the delayed phase between the ring's own time points. The operation case then took 75.4 CPU s and locked at 18.078 us, against 18.074 us without the delay. One phase response run at N = 15, tt, took 11.05 CPU s against 10.75 s.

The whole loop bench with the delay gave these figures (`KUMEX_JOBS=3 signoff sim signoff/kumex.toml loop --corner CORNER`, model against transistors). The transistor runs gave the figures of the bench before, so only the model's figures moved.

| Figure | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| model's first correction, UP and DN (`model_correction_ps`) | -10.63 ps, 11.45 ps | -9.87 ps, 10.22 ps | -10.85 ps, 12.30 ps |
| transistors' first correction, UP and DN | -11.47 ps, 13.09 ps | -11.58 ps, 9.53 ps | -10.05 ps, 14.11 ps |
| `model_correction_error_pct`, UP and DN | 7.31, 12.51 | 14.74, 7.28 | 8.02, 12.78 |
| `step_error_pct`, from the lock code and 32 LSB off | 9.23, 16.56 | 6.53, 18.08 | 10.43, 24.07 |
| CPU of the model's runs (`model_cpu_s`) | 5.53 s | 5.44 s | 6.2 s |

Before the delay the same bench gave `step_error_pct` of 13.97 and 18.23 at tt, 13.91 and 18.94 at ss and 13.48 and 24.80 at ff, and `model_cpu_s` was 5.62 s at tt in a run on the tree before.

The model bench's phase response at tt (`KUMEX_JOBS=3 KUMEX_MODEL_SCOPE=none signoff sim signoff/kumex.toml model --corner tt_0p70v_25c`, fit on transistors, response on the model) moved onto the loop in discrete time. Its bandwidth over N rose from 10.09 to 10.35 MHz to 10.57 to 10.86 MHz, against 10.54 to 10.88 MHz in discrete time, and its peaking from 1.354 to 1.434 dB to 1.377 to 1.465 dB. The response group took 201.0 CPU s against 203.3 s before.

## Attempt 2: the PFD's pulses and the steering's share over a pulse

The ten-cycle run with the DN step at tt was repeated outside the bench up to 14 ns, with the PFD's outputs, the rail and the ring's output recorded. The transistor PFD's outputs cross half the supply 34 ps after the reference or fb edge that starts them, and the two are high together for about 50 ps before the reset clears them. The model's outputs come 8 ps after their edges and are high together for 33 ps. The first DN pulse was 101.0 ps wide with UP 49.5 ps on transistors, and 83.8 ps with UP 33.0 ps in the model.

Weighted by the fitted static shares (+27.51% for UP and -28.01% for DN of the rail current at tt), the two pulses move the rail current by 14.63% for a picosecond on transistors and by 14.41% in the model, 1.5% apart. The PFD's widths and overlap therefore do not explain the DN correction. The transistor ring's edges moved by 13.64 ps within the one ring cycle that held the pulse, and by nothing more in the cycles after it, where the static shares and the fitted frequency against current predict 12.07 ps. The ring answers a pulse shorter than its own period by 13% more than its static response. The pulse lies at a fixed phase of the ring cycle, the divider delay after the ring edge that makes fb, and the transistor ratios of the three corners scatter with it (1.079 and 1.133 at tt, 1.195 and 0.930 at ss, 0.943 and 1.143 at ff, UP then DN). The model's oscillator has a frequency for each current and no sensitivity that varies over the ring cycle, so it gives 1.00 of beta times the step at tt in both directions.

The ff run was made after the event-domain oscillator's phase port was given its own load, since with that port tied to its input an operating point of the loop bench's fit failed at ff. The tt and ss runs were made before that change.

Not fixed. The model would need the ring's response to a steering pulse at its phase in the cycle, fitted from a transistor run of the ring with its divider and steering. No transistor cell was changed, and no third attempt was made.
