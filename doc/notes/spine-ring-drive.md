# Spine bench: driven from the transistor ring

The spine bench drove the ring buffer from an ideal trapezoid of 50% duty, while the duty at the spine end is set mainly by the ring's own waveform through the buffer. It now drives the buffer from the ring as the chip runs it: bias and tdc_dac at the trim that the calibration finds at the corner, the ring with its cap banks, the integral DAC at a fixed code, idle steering, and the divider as the buffer's other load. A coarse run at mid code over nine bands and a run over the three bands around each target at both ends of the DAC place the ring near 3.75 GHz (N = 15) and 2.0 GHz (N = 8), the band nearest mid code taken as the logic's band search takes it. The cases that were separate decks, and the new ones, are one transient in the order the chip would meet them. Only the start with the ring held stopped keeps a source for the ring's first narrow pulses, because the ring itself starts from its bias over microseconds.

## Duty

Driven from the ring, the duty at the spine end under mismatch spreads further than it did from the trapezoid. At ss_0p665v_125c the eight seeds gave 45.08% to 50.13%, with seeds 5 and 8 below the stretch bound of 47%, where the trapezoid had given 47.29% at worst. At tt_0p70v_25c they gave 47.17% to 50.76%. Each seed's offsets reach the ring's inverters and its buffer as well as the spine, and the ring's own high and low times differ by more than the spine's. `signoff` reports a missed stretch row as a note rather than a failure, and the datasheet gives the figure. A duty-cycle corrector on the spine is later work in the specification.

## Cost

A deck with the ring, its DAC, the divider, the switch and the spine holds about 480 FinFETs, and every node moves at the ring's rate, so it costs about 7 s of analysis a nanosecond on this machine under load, against about 1.2 s for the switch and spine alone. The first sequence of 116 ns took 889 s. It was cut to 87.5 ns by taking each case from the state the one before left, and the mismatch runs from 5.5 to 3.5 ns each. The whole bench then reported 1435 s of analysis at ss_0p665v_125c and 1776 s at ff_0p735v_m40c, of which the calibration took 255 and 470 s, the band search 143 and 181 s, and the sequence, the start and the eight seeds 1004 and 1096 s. On the runner, whose account counts the CPU seconds of each run's processes, the bench took 884 s at tt_0p70v_25c: 200 s in the calibration, 81 s in the band search, 14 s in the first 3 ns and 588 s in the sequence, the start and the eight seeds. The analysis times of the earlier runs were read while the machine ran about twelve jobs on eight cores. Either way the bench costs about four times the 3.6 CPU minutes that it took with the trapezoid, most of it in the sequence and the seeds, which hold the ring, the divider, the switch and the spine together.

## Time step

At a 4 ps step limit the sequence stopped at 43.0 ns at tt_0p70v_25c with a time step too small at the divider's modulus input, on the first reference edge after a reset with the reference selected. The same deck ran through at 3 ps. The bench now runs every deck at 3 ps and repeats one that stops with a time step too small at 2 ps, on the runner's ladder. At ff_0p735v_m40c the search deck for N = 15 took the second rung. The start deck stopped at 8.2 ns with a 10 ps limit, on the first of the narrow pulses, and runs at 3 ps.
