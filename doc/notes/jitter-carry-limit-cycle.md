# The worst DAC carry at the lock code sets off a limit cycle at ff

The noise run at ff, N = 15, with the worst carry of the eight mismatch seeds (14.6 LSB) at the lock code, gave 8.59 ps from 100 kHz to 125 MHz against the specification's 5 ps (estimate, model). The fb error stayed near 1 ps rms for microseconds at a time and then broke into bursts of several microseconds at about 9.2 MHz, up to 28 ps either side, where the flash reads two steps and more. The same run with a carry of one LSB gave 2.27 ps, and with the noise of seed 16 in place of 15 the carry gave 6.75 ps. At tt and ss the same runs stayed between 1 and 4 ps rms in every microsecond of the record. At the slow-cold crossing, with a carry of 15.85 LSB, the bursts filled most of the record and gave 7.24 ps, and 3.17 ps with a carry of one LSB.

While the sigma-delta dithers across the carry, one LSB of the accumulator moves the ring by the carry's whole step, so the integral gain there is the step times the design's rho. With the integral path's latency of three cycles, the linear loop at the model's beta of 0.22 to 0.23 is unstable once rho is about eight times its design value, which a carry of 8 LSB or more gives (the budget's stability check, stable at 5 LSB). The budget's dac_carry line takes the carry as white dither through a stable loop and cannot show the limit cycle. The noise run sees it only when its noise drives the error out of the flash's dead zone long enough, which at ff, with the largest carry and the largest rho, it does.

No fix is in the design yet. The integral DAC's carry rework (design review M16) aims at about 3 LSB, where the loop stays stable at the carry. Until it lands the jitter row fails at ff.
