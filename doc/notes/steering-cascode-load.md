# Integral DAC span lost to a resistive cascode bias

The common gate of the steering divider was first set by a resistor from the diode-connected unit to vss. The resistor's voltage grows in proportion to the feed current, so a larger DAC code raised the gate, the feed node ring_top rose with it, and the ring tail, with only about 0.2 V across it, lost current. Full scale of the DAC, 24% of the tail by device ratio, raised the total current by 11% and the frequency by 9% (tt, band 0, scratch schematic run).

The resistor was replaced by a diode-connected nmos_slvt of 128 fins, whose voltage grows only with the logarithm of the current. The feed node now moves by about 20 mV over the whole DAC range instead of about 30 mV, and the DAC span is 12.5% in frequency against a largest band step of 5.7%.
