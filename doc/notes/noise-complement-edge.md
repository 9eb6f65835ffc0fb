# The jitter estimate lost upb's edge under the steering fault

The jitter estimate finds each PFD node's edge in a window before the edge of the output it drives, and required `upb` to fall no later than 1 ps after `up` rises. The PFD keeps each output within 2.9 ps of its complement, so either may come first. In the whole run of `.ci/run`, the model bench under the fault `steering_share_fins` stopped at tt and ss with "no fall crossing of upb within 1 ns before the up edge", after the phase response had printed its bandwidths. signoff took the two stopped corners as no value, so the fault was not counted as caught, although the bandwidth at ss (5.64 MHz) and ff (5.27 MHz) fell below 6 MHz.

The edge of a node may now follow its anchor by up to 10 ps. On the tree without the fault every edge point lies before its anchor, so the estimate is unchanged there. Tests place a complement 3 ps after its anchor, which is found, and 30 ps after, which is an error.
