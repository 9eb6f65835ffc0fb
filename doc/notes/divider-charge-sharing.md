# Divider: charge sharing in the first TSPC cut

The first transistor cut of `div23` placed the clocked PMOS of each first stage at the supply side of its logic stack, and the clocked NMOS of each output stage at the ground side. At tt, 3.75 GHz (scratch run on transistors), the third cell stopped dividing and fb gave a single edge. Its first-stage output rose from 0 V to 0.26 V as soon as the clock went high, the second-stage node then discharged only to 0.32 V, and the toggle output settled between 0.51 V and 0.61 V instead of a full level.

The cause was charge sharing. With the clock high, the stack node between the clocked device and the logic devices (held at vdd with its wire load) was shared onto the first-stage output through a logic device that was still on. In the output stage the same happened in reverse: the node below the output was discharged while the clock was high and pulled the output down by 0.09 V when the clock fell.

The clocked device now sits next to the output node in both stages, so the output is isolated from the stack while the clock is in its hold phase. After the change the three cells divide correctly at every corner in the divider runs.
