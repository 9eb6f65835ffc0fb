# Steered share short of 0.22 from the switch drop

In the first cut of `steering` the switched units drove 72 fins of switch each and the never-switching ring share went to the rail through no switch. With UP held the ring current rose by 17.4%, and with DN held it fell by 13.7%, where the device ratio gives 22% both ways (tt, band 15, mid code, scratch schematic run with an ideal 50 uA bias).

The operating point showed why. The unit currents of the three groups differed: 45 uA for each main unit, 36 uA for each up unit and 33 uA for each down unit. The switches dropped 50 to 80 mV, so the switched units had about 70 mV across them and were near the linear region, while the main units had 135 mV.

Three changes restored the ratio. The switches of the up and down groups now have 160 fins each, and the main group goes to the rail through an always-on switch of 39/11 of that size, so that every unit sees the same drop. The ring devices were made larger (2000 fins each) so that the rail sits near 0.33 V and the divider gets about 30 mV more headroom. With these the ring current moved by +20.3% and -16.7%, and the rest of the shortfall was the dummy node (see steering-dummy-voltage).
