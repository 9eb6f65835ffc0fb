.subckt ring_behavioural vtail band4 band3 band2 band1 band0 divide rail tail fb ring_clock vdd vss
+ delay=39.4p

* the tail passes the filtered unit current, one volt a microamp
etail tail vss vtail vss 1

* band code, one volt a code
rband band vss 1
gband_band4 vss band band4 vss {16 / vdd}
gband_band3 vss band band3 vss {8 / vdd}
gband_band2 vss band band2 vss {4 / vdd}
gband_band1 vss band band1 vss {2 / vdd}
gband_band0 vss band band0 vss {1 / vdd}

* The oscillator's fitted card is written by the deck as oscillator_ring.
* Its excess phase comes back through a line of the divider's delay, and
* the fb edge is drawn from the delayed phase, so steering inside that
* window does not move the edge. The line is matched at its far end and
* carries a smooth phase, so the delayed edge lands as exactly as the
* module's own, where an event-domain delay would place it only to a time
* step.
noscillator rail band divide fb ring_rate ring_phase fb_phase vss oscillator_ring
* The line's breakpoint tolerances are set out of reach, because with the
* defaults each change of the phase's slope set a breakpoint one delay later,
* and the runs of the whole logic took more than five times their CPU.
tdivider ring_phase vss fb_phase vss z0=1k td={delay} rel=1e9 abs=1e9
rdivider fb_phase vss 1k

* The ring clock is a digital node at the ring's frequency, one volt a GHz,
* for the loss detector alone. Its phase is free against fb, which moves the
* count between reference edges by one ring cycle at most. Below 0.1 V the
* clock is not emitted and runs at 1 Hz.
rring_rate ring_rate vss 1g
aring_clock ring_rate ring_clock ring_oscillator
.model ring_oscillator d_osc cntl_array=[0 0.1 0.2 10] freq_array=[1 1 0.2e9 10e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
.ends
