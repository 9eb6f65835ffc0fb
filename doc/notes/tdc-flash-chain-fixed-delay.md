# Flash chain stage carries a fixed delay that the C unit does not

The first flash line was a chain of ten stages, each an input inverter, a current-starved ramp node and the next stage's inverter, with the C unit made of eight copies of a flash node's devices and ideal capacitance. At tt with 30 uA in the unit diode, a delay unit gave 122 ps for one C unit (15.3 ps for an eighth), but a chain stage with the same node load took 25.1 ps. Eight stages spanned 203 ps against 122 ps, five flash steps too long.

The chain stage delay holds a fixed part of about 10 ps: the inverter that turns the next switch on responds to a slow ramp, and the switch needs time to turn fully on. The difference between two loaded delay units cancels that part, so no choice of C unit makes both agree. The fixed part also moves with process and temperature while the calibrated C unit does not.

The flash line is now eight delay units in parallel, started together, whose loads step by one pitch of about an eighth of a C unit. A flash step is then the difference of two ramps on identical devices, as a C unit is, and the fixed parts cancel.
