# DN weaker than UP from the dummy load

After the switch fix (steering-switch-drop) the ring current still rose by 20.3% with UP held and fell by only 16.7% with DN held. While DN is high both switched shares flow into the dummy node, and its diode-connected load of 112 fins rose from 0.35 to 0.40 V, above the rail at 0.32 V. The units then had less drain headroom on the dummy side than on the rail side and delivered less current there.

The dummy load is now 512 fins of nmos_lvt at l=40n, which holds the dummy node lower at both one and two shares. The ring current now moves by +22.7% and -20.9% (tt, band 6, codes 0 to 1023, scratch schematic run with an ideal 50 uA bias). The remaining difference follows the drain voltage of the down units and is the same at every code.
