.subckt ring_behavioural vtail band4 band3 band2 band1 band0 divide rail tail fb ring_clock vdd vss

* the tail passes the filtered unit current, one volt a microamp
btail tail vss v = v(vtail, vss)

bband band vss v = (16 * v(band4, vss) + 8 * v(band3, vss) + 4 * v(band2, vss) + 2 * v(band1, vss)
+ + v(band0, vss)) / max(v(vdd, vss), 0.1)
rband band vss 1g

* the oscillator's fitted card is written by the deck as oscillator_ring
noscillator rail band divide fb ring_clock vss oscillator_ring
.ends
