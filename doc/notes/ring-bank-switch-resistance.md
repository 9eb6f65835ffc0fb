# Band capacitors hidden behind their switches

The first cut of `cap_bank` switched each binary capacitor with an nmos_lvt of 2 to 32 fins at l=20n, with a 12 fF unit. Band 1 ran only 0.5% slower than band 0 (5.607 against 5.633 GHz at tt, scratch schematic run with an ideal 50 uA bias), where the capacitor ratio asked for about 8%.

One fin of nmos_lvt at l=20n with its gate at vdd has about 5.3 kOhm in the linear region. The unit switch of two fins therefore put 2.6 kOhm in series with its capacitor, a time constant of about 30 ps against a stage delay near 35 ps, and the larger bits were worse. Charge reached the capacitors only in part, so the band steps were small and uneven, and the lossy branches also damped the ring.

Each switch now has 16 fins for every unit of capacitance (16 fins for the unit, 256 for the top bit), which keeps the on resistance times the capacitance near 9 ps for every bit. The off switches add about 0.026 fF a fin of drain capacitance in series with their capacitors, which is part of the band 0 load. With a 29 fF unit the step from band 0 to band 1 became 5.7% and the bands were monotonic. The unit is now 36 fF and the products of on resistance and capacitance are near 12 ps.
