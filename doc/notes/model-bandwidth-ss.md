# Bandwidth below 6 MHz at ss

At ss the model's 50 ps response gave 5.74 to 6.17 MHz over N, five of the eight values under the specification's 6 MHz, and the 3 ps response 5.65 MHz at N = 9. The fit gave steering of +21.65% and -19.47% of the rail current and a gamma of 0.77 to 0.82 over the bands, so beta was 0.158 to 0.168 against the 0.18 of the design point, and the bandwidth follows it. The integral gain is chosen from the measured beta and DAC gain for a damping of 1.1, so it cannot raise the bandwidth without lowering the damping, and the 3 ps step lies inside the flash's dead zone, where the integral path does not act at all. The cause is the steering circuit. Its steered groups lose current to their switches at 0.665 V, and the dn group loses more than the up group.

The 50 ps response also ends 16 to 21% above the step at every corner, because the integral path comes to rest about 10 ps off inside the flash's dead zone. The response is divided by that final value before its transform, which lowers its first-cycle correction from beta to beta / 1.2 and the bandwidth with it.

## Attempts

Each attempt is the model bench at ss_0p665v_125c with `KUMEX_MODEL_SCOPE` empty, so the fit on the schematic netlists and the phase response on the model.

| Steering groups (fixed, up, dn of the 50 ring units) | Steering at ss, up and dn | Beta over N | Integral gain | Bandwidth, 3 ps step | Bandwidth, 50 ps step | Peaking |
|---|---|---|---|---|---|---|
| 39, 11, 11 (before) | +21.65%, -19.47% | 0.158 to 0.168 | 13 | 5.65 to 8.03 MHz | 5.74 to 6.17 MHz | at most 0.07 dB |
| 37, 13, 13 | +26.00%, -22.66% | 0.190 to 0.199 | 16 | 6.84 to 9.52 MHz | 6.75 to 7.19 MHz | 17.35 to 17.63 dB at N = 8, 10 and 11 with the 3 ps step, else at most 0.08 dB |
| 35, 13, 15 | +26.76%, -26.06% | 0.203 to 0.216 | 19 | 6.48 to 10.47 MHz | 7.70 to 8.27 MHz | at most 0.04 dB |

With equal groups of 13 units the bandwidth was met, but the 3 ps response peaked at 17.6 dB. In lock the PFD gives an UP and a DN pulse of its reset delay every cycle, and with the up share 3.3% of the rail current larger than the dn share their sum is a net UP that the loop balances with a standing phase error. That error was -6.0 ps at N = 8, 10 and 11 (-3.7 and -4.8 ps at N = 9 and 12), so the 3 ps step carried it past the flash threshold at half a step, 8.3 ps, and the loop settled into a two-cycle limit cycle at that threshold. The response alternated between 1.44 and 1.36 of the step, which the transform reads as peaking at 125 MHz. The dn group of 15 units moves the same share as the up group at ss, which removes the standing error's part from steering, and the third attempt meets both rows at ss. The fixed group's switch follows the dn group, 35/15 of a switch. The tt and ff corners are in the model reference with this steering.
