# Negative-edge flop output rises while it holds a low level

In the first bbpd at ff, the held `phase` output of the negative-edge flop rose from 0 to 0.34 V at the next rising reference edge, while nothing drove it. The odd-edge gate that it feeds sits close to its threshold at that level.

The output stage had the clock device next to the supply and the data device next to the output. When the clock rose, the data device turned on and shared the charge of the node between the two p devices, which was at vdd, with the floating output.

The clock device is now next to the output and the data device next to the supply, as in the positive-edge flop, so that the output is cut off before the inner node connects to the supply.
