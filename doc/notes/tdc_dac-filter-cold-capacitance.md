# The vtail filter's capacitor at ss and -40 C

`make crossings` ran the ring bench at ss devices and -40 C (0.665 V, rscale 1.15, cscale 1.10). The vtail filter's loss at 10 MHz was 25.04 dB against the project's row `vtail_rejection` of at least 26 dB, with the corner at 559.7 kHz. With 75 kOhm times rscale that corner puts only 3.3 pF on `vtail`. The n gate capacitor from `vtail` to vss sits at about 0.27 V, and cold ss devices leave it near depletion. At the other three crossings the same capacitor gave 10.5 to 22.7 pF, and the loss was 32.5 to 41.8 dB.

The resistor is now 100 kOhm times rscale, the largest value that the design review of the first built loop allows for the resistor's noise (case L3). The capacitor is kept, because a p capacitor to vdd leaks through the resistor (see the note on the filter capacitor's gate leakage) and a larger n capacitor would still collapse at the same corner. The ring bench at the ss cold crossing then gave 27.49 dB with the corner at 421.7 kHz, and every other figure of the bench within 0.2% of the run before (transistors, `signoff sim ring --corner ss_0p665v_125c --at temp=-40`). The settling after an 8 LSB trim step without the bypass grew from 152 to 202 ns there, and the bypass figure stayed at 5 ns.
