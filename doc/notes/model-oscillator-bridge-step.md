# Current-controlled oscillator places its fb edge on the time-step grid

The first settling runs with the current-controlled oscillator at the rail showed phase errors that moved in steps of 5 ps from cycle to cycle (45.68, 30.68, 25.68, 16.68 ps). The divider delay is added to the module's divided edge in the event domain, through an adc_bridge, a d_buffer and a dac_bridge. The adc_bridge sees a crossing only at the first time point past its threshold, and the module bounded its steps to 5 ps over its 20 ps edge, so the fb edge fell anywhere within one 5 ps step.

The module now takes 40 steps over its own edge (parameter `edge_steps`, set by `oscillator_behavioural`), so the bridge sees the crossing within half a picosecond. The same 12-cycle run then gave errors without the 5 ps pattern.
