# Vgs/R share by a resistor across the core diode

The first attempt at a flat bias added a resistor from the beta multiplier's n gate to vss, across its diode, so that the p mirror would carry the PTAT current of the diode plus the diode's Vgs over the resistor. With 20 to 50 kOhm in the core and 60 to 240 kOhm across the diode, the operating point at tt held the diode at 1 to 3% of the mirror current and the start-up sense node at 0.23 to 0.39 V. The kick device stayed on and set the current, which fell with temperature by up to 60%.

With the diode carrying a fraction x of the mirror current I, the core needs I R1 = n Vt ln(8x), which cannot exceed n Vt ln 8. The resistor across the diode takes Vgs over R2, so x = 1 - Vgs / (I R2), and for the values tried no x between 0 and 1 satisfies both. The core then has no operating point apart from the one the start-up forces. The same resistor also pulls the n gate down to about 0.2 V, where the start-up's sense device no longer holds its node low.

The Vgs/R share now comes from a separate loop: a sense device whose gate-source voltage is forced across its own resistor by a follower, fed from the core's p mirror. The core is left as it was, and its start-up sense node stays below 7 mV at every corner and crossing.
