.subckt ring_behavioural vtail band4 band3 band2 band1 band0 divide rail tail fb ring_clock vdd vss

* the tail passes the filtered unit current, one volt a microamp
etail tail vss vtail vss 1

* band code, one volt a code
rband band vss 1
gband_band4 vss band band4 vss {16 / vdd}
gband_band3 vss band band3 vss {8 / vdd}
gband_band2 vss band band2 vss {4 / vdd}
gband_band1 vss band band1 vss {2 / vdd}
gband_band0 vss band band0 vss {1 / vdd}

* the oscillator's fitted card is written by the deck as oscillator_ring
noscillator rail band divide fb ring_clock vss oscillator_ring
.ends
