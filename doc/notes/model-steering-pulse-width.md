# Steering read the PFD pulses through a threshold

The model's steering first sensed UP and DN with a threshold, delayed them by the divider delay in the event domain and drove them back as 10 ps ramps. The threshold fired at whichever time point followed the crossing of the PFD's own ramp, so a pulse's width moved by up to a few picoseconds from cycle to cycle. The response to a 3 ps reference step at tt then wandered between 0.7 and 1.1 of the step, and its bandwidth came out between 5.0 and 9.7 MHz over the eight values of N, where beta, 0.18 to 0.19 at every N, gives about 8 MHz.

Steering now takes the PFD outputs as they are, so that a pulse moves the ring current for its exact width. The divider delay is no longer applied. With the nominal parameters at N = 15 the 50 ps response gave 6.86 MHz this way and 7.04 MHz with the delayed steering, and at N = 11 7.32 against 7.39 MHz.
