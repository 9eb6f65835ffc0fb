.subckt bbpd_behavioural ref unit early vdd vss replica_zero=0 replica_charge=9.04e-6 stuck=-1

* reference divided by two, even high from the even edge to the odd edge
asense [ref] [ref_d] bbpd_sense
ahigh high_d bbpd_high
atoggle high_d ref_d null null even_d odd_d bbpd_toggle
adrive [odd_d] [clear] bbpd_drive

* The replica ramp reaches 1 V one replica delay after the even edge, the
* delay being replica_zero plus replica_charge over the tail current at
* code 0 in microamps, which the unit current sets, and is cleared while
* even is low.
cramp ramp vss 1p
bramp vss ramp i = 1e-12 / (replica_zero + replica_charge / max(v(unit, vss), 0.01))
sclear ramp vss clear vss bbpd_clear
adone [ramp] [done_d] bbpd_done

* decision at every rising edge, kept from the falling edge after the odd edge
adecide done_d ref_d null null decision_d null bbpd_flop
ahold decision_d hold_clock_d null null early_d null bbpd_flop
aclock [~ref_d odd_d] hold_clock_d bbpd_and
aout [early_d] [early_raw] bbpd_drive

* stuck at 0 or 1 for a calibration that cannot succeed, -1 for none
bearly early vss v = stuck < 0 ? v(early_raw, vss) : stuck * vdd
.model bbpd_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model bbpd_done adc_bridge in_low=1 in_high=1 rise_delay=1e-12 fall_delay=1e-12
.model bbpd_high d_pullup
.model bbpd_toggle d_tff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model bbpd_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model bbpd_and d_and rise_delay=1e-12 fall_delay=1e-12
.model bbpd_drive dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model bbpd_clear sw vt={0.5 * vdd} vh=0 ron=10 roff=1e15
.ends
