.subckt steering_behavioural up dn tail dac rail vdd vss
+ steer_up=0.22 steer_dn=0.22 delay=39.4p drift_rate=0 drift_start=0

* A pulse reaches the phase that sets the next fb edge one divider delay
* after the ring edge, so UP and DN are delayed by that much in the event
* domain.
asense [up dn] [up_d dn_d] steer_sense
aup_delay up_d up_late_d steer_delay
adn_delay dn_d dn_late_d steer_delay
adrive [up_late_d dn_late_d] [up_late dn_late] steer_drive

* the whole ring current, tail and dac, into the rail
brail vss rail i = 1e-6 * (v(tail, vss) + v(dac, vss))
+ * (1 + steer_up * v(up_late, vss) / vdd - steer_dn * v(dn_late, vss) / vdd)
+ * (1 + (time > drift_start ? drift_rate * (time - drift_start) : 0))
.model steer_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model steer_delay d_buffer rise_delay={max(delay - 1p - 5p, 1p)} fall_delay={max(delay - 1p - 5p, 1p)}
.model steer_drive dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends
