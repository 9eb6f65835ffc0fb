.subckt pfd_behavioural ref fb gate up upb dn dnb vdd vss reset_delay=30p edge_time=10p
aref [ref] [ref_d] pfd_sense
afb [fb] [fb_d] pfd_sense
agate [gate] [gate_d] pfd_sense
ahigh high_d pfd_high
aup high_d ref_d null reset_d up_d upb_d pfd_flop
adn high_d fb_d null reset_d dn_d dnb_d pfd_flop
aboth [up_d dn_d] both_d pfd_and
aclear [both_d ~gate_d] reset_d pfd_clear
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_drive
.model pfd_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model pfd_high d_pullup
.model pfd_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model pfd_and d_and rise_delay={reset_delay} fall_delay={reset_delay}
.model pfd_clear d_or input_load=0 rise_delay=1e-12 fall_delay=1e-12
.model pfd_drive dac_bridge out_low=0 out_high={vdd} t_rise={edge_time} t_fall={edge_time}
.ends
