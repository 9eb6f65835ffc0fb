# bbpd decision offset from a flop on a slow edge

The first bbpd sampled the replica output with a negative-edge flop clocked by the unloaded unit. At tt with code 68 the replica output crossed half the supply 10 ps before the unloaded output and the flop still read late. After trim the 32 C replica was 1.1% short of 4 ns without mismatch, and seed 3 of the fixed-seed run gave 2.6% against the 3% limit.

The replica's ramp rises by about 80 mV per ns, so its output inverter takes hundreds of picoseconds to fall, and the flop needs its data settled some tens of picoseconds before a clock edge. Both offsets push the trim towards a short replica, and neither is the same for the fast unloaded edge.

Each unit output now goes through an equal inverter into a cross-coupled NAND pair, which keeps whichever request rose first, and a flop captures the pair when `odd` falls, before either unit resets. The bench takes both delays to those inverters. The nominal error at tt is now 0.38% and the worst of the eight seeds 0.99%.
