# Steering needs the ring's rail

The agreed port lists give `ring` and `steering` one shared analog node, `ring_top`, besides vtail. The steering must take a fixed share of the tail and DAC current together, and the DAC adds its current on `ring_top`. The only way to divide that current by device ratio is to let every share leave `ring_top` through the divider and to send the ring's share on to the inverters' supply, which must then be a second node that both cells reach. A steering cell that only adds or removes a share of vtail at `ring_top` gives a gain that falls as 1 / (1 + I_DAC / I_tail), by up to 20% at full DAC code.

Two port lists therefore changed. `ring` has `rail`, the inverters' supply, after `ring_top`. `steering` has `rail` after `ring_top` and no longer has `vtail`, which it has no use for.

| Cell | Agreed ports | Ports now |
|---|---|---|
| ring | vtail ring_top band[4:0] out vdd vss | vtail ring_top rail band[4:0] out vdd vss |
| steering | up upb dn dnb vtail ring_top vdd vss | up upb dn dnb ring_top rail vdd vss |

`integral_dac` keeps its ports and still delivers its current on `ring_top`. The closed-loop decks must connect `rail` between the two cells and nothing else to it.
