# Divider: glitch on the modulus output

The first logic for `div23` formed the modulus output as the AND of the modulus input and the cell's own toggle output, without a flip-flop. A cycle-level model of the three cells was run before any transistor cut. It divided by the right N, but whenever the second cell's output rose while the third cell's output was about to fall, the second cell's modulus output was high for one clock-to-output delay of the third cell. That pulse reached the first cell's modulus output, which is the fb signal, so fb would have carried a spurious edge in every cycle at N = 15.

The modulus output is now the output of a TSPC flip-flop clocked by the cell's own clock, and the swallow condition is taken from that registered signal. fb is therefore a flip-flop output of the first cell, one input period wide, with no combinational path from the later cells.
