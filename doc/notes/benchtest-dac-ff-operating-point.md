# The dac bench lost an operating point at ff

With the steering cell of 35, 13 and 15 units, ring_top in the dac bench's static runs at ff_0p735v_m40c fell from 0.515 to 0.513 V. At that voltage the operating point at code 736 failed from scratch: dynamic and true gmin stepping ended on a singular matrix at an internal node of tdc_dac, source stepping failed, and the transient operating point stopped on a time step too small. The bench stopped with that error.

The static deck ran at the default reltol of 1e-3, which is also the size of one LSB of the DAC against its span. At reltol 1e-4 every operating point of the deck converges, and codes 735 and 736 read the same currents as at the default within 2 nA. The deck now runs at 1e-4.

At reltol 1e-4 the nominal run at ff then converged, but seed 1 lost an operating point in the same way, at the bias start-up's gate node. Every operating point of the deck starts from scratch, so which code fails moves with the devices. A run that loses one is now repeated whole with the next of three option sets, all at reltol 1e-4: the plain set, then gmin at 1e-15, then 500 iterations and gmin at 1e-14. The bench names the set that carried a run when it is not the first. The second set carried both failing runs above. On the nominal run at ff, where both sets converge, they agree within 5 nA at every code, under 1% of an LSB.
