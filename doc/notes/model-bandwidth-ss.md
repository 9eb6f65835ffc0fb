# Bandwidth below 6 MHz at ss

At ss the model's 50 ps response gave 5.74 to 6.17 MHz over N, five of the eight values under the specification's 6 MHz, and the 3 ps response 5.65 MHz at N = 9. The fit gave steering of +21.65% and -19.47% of the rail current and a gamma of 0.77 to 0.82 over the bands, so beta is 0.158 to 0.168 against the 0.18 of the design point, and the bandwidth follows it.

The 50 ps response also ends 17 to 20% above the step at every corner, because the integral path comes to rest about 10 ps off inside the flash's dead zone. The response is divided by that final value before its transform, which lowers its first-cycle correction from beta to beta / 1.2 and the bandwidth with it. At tt the same response gave 6.38 to 6.79 MHz against 6.93 to 8.20 MHz for the 3 ps step.

Not fixed. The design fix is a larger steering share at ss, where the steered units lose current to their switches at 0.665 V, or a steering ratio set for the ss beta. How the step response should treat the resting offset of the integral path is open as well.
