# Trim range misses the crossings

The trim search was run once at the four crossings of the specification, outside CI, with the cells as they stand. It found code 123 at ss devices with fast passives (0.665 V, 125 C, rscale 0.85, cscale 0.90), with the 32 C replica 0.97% from 4 ns, the flash line 0.20 steps from the C unit and code 0 at zero error. At ss devices cold (0.665 V, -40 C, rscale 1.15, cscale 1.10) and at ff devices with slow passives (0.735 V, -40 C, rscale 1.15, cscale 1.10) the replica was still late at code 0. At ff devices hot at low supply (0.665 V, 125 C, rscale 0.85, cscale 0.90) it was still early at code 127. These two cases are open.

The bias current that would give 4 ns at code 0 was found with an ideal current into `tdc_dac`. It is 1.93 uA at tt, 2.23 uA at ss, 1.73 uA at ff, 2.49 uA at ss cold and 1.41 uA at ff hot. The weak-inversion bias gives 3.02, 3.60, 2.78, 1.97 and 5.05 uA at the same corners. Its current rises with temperature and falls with rscale, while the unit needs slightly less current when hot and more with a larger cscale. At the three signoff corners these effects cancel, because ss is hot with slow passives and ff cold with fast ones, and at the crossings they add.

The trim spans 3.1 to 1, and the crossings need about 4.5 to 1 with this bias. A bias with a temperature coefficient near zero, for example a PTAT current summed with a Vgs over R current, would bring the span of the needed currents at the five corners to 1.8 to 1 and leave room for the passive spread and mismatch.
