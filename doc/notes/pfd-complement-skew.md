# PFD: skew between each output and its complement

The first cut of the PFD output stage drove `upb` through two inverters, the first of one fin, and `up` through an always-on pass gate of one fin and one inverter. At tt (scratch run on transistors, each output loaded by a 4-fin gate and 0.5 fF) the rising edge of `up` came 6.5 ps before the falling edge of `upb`, and the falling edge of `up` 2.8 ps before the rising edge of `upb`.

The one-fin first inverter drove eight fins of the second inverter and was the slow stage. The first inverter and the pass gate are now sized together against the output inverters, and the final stage (3-fin inverter, 2-fin pass gate, 16-fin output inverters into 160 fins of switch gates) keeps every edge within 2.9 ps of its complement at all three corners.
