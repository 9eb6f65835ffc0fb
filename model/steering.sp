.subckt steering_behavioural up dn tail dac rail vdd vss
+ steer_up=0.22 steer_dn=0.22 drift_rate=0 drift_start=0

* The whole ring current, tail and dac, into the rail, moved by the PFD's
* outputs as they are, so that a pulse acts for its exact width.
brail vss rail i = 1e-6 * (v(tail, vss) + v(dac, vss))
+ * (1 + steer_up * v(up, vss) / vdd - steer_dn * v(dn, vss) / vdd)
+ * (1 + (time > drift_start ? drift_rate * (time - drift_start) : 0))
.ends
