# Spine: duty cycle pulled by the output gate and the buffer ratio

The first cut drove the spine from a NAND gate with two-fin series pull-down devices and three-fin pull-up devices. Each spine level was an inverter pair with 12 and 18 fins in the first stage and 48 and 72 fins in the second (nmos and pmos). In the start run of the spine bench at tt_0p70v_25c on the schematic, with the pll input driven from a source, the high pulse at the switch output was 139.0 ps and the high pulse at the tile pin was 150.7 ps against 133.3 ps at the input, a duty cycle of 56.5%. The output gate's slow fall accounted for 6 ps. The spine added 12 ps more, because each level's edges are slow at the far end of its segment, so a small change in the ratio of pull-up to pull-down strength moves the switching point by several picoseconds.

The output gate now has four-fin pull-down devices, and each spine level has 20 and 30 fins in the first stage and 80 and 120 fins in the second. The second stage drives the 60 fF segment with sharper edges. A step of six pull-up fins in the second stage now moves the high pulse at the tile pin by about 2.4 ps at tt, against 6.5 ps in the first cut. The spine bench gives a nominal duty cycle of 50.15% at tt_0p70v_25c, 49.28% at ss_0p665v_125c and 49.97% at ff_0p735v_m40c.

An earlier sizing with 16 fins of each type in the second stage did not reach the rails. In a scratch deck at tt the tile pin swung only from 0 to 0.39 V, and at ss it did not toggle.
