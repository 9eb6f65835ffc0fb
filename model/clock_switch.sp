.subckt clock_switch_behavioural ref fb sel rst_n ref_lost ack_pll ack_ref vdd vss

* Each enable passes a two-flop synchroniser in its own domain, on falling
* edges, once the other enable is clear. The PLL side is clocked by fb
* rather than the ring, so its handover takes two fb periods where the
* circuit takes four ring periods. Reset clears every flop at once, as the
* circuit's held clear does when reset is low from power-up, which is the
* only reset the model's runs make. A reset asserted later reaches the
* circuit's enables through the synchronisers first.
asense [ref fb sel rst_n ref_lost] [ref_d fb_d sel_d rst_n_d ref_lost_d] switch_sense
apll_want [sel_d ~ref_q_d] pll_want_d switch_and
apll1 pll_want_d ~fb_d null ~rst_n_d pll1_d null switch_flop
apll2 pll1_d ~fb_d null ~rst_n_d pll_q_d null switch_flop
aref_want [~sel_d ~pll_q_d] ref_want_d switch_and
aref_clear [~rst_n_d ref_lost_d] ref_clear_d switch_or
aref1 ref_want_d ~ref_d null ref_clear_d ref1_d null switch_flop
aref2 ref1_d ~ref_d null ref_clear_d ref_q_d null switch_flop
adrive [pll_q_d ref_q_d] [ack_pll ack_ref] switch_drive
.model switch_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model switch_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model switch_and d_and rise_delay=1e-12 fall_delay=1e-12
.model switch_or d_or rise_delay=1e-12 fall_delay=1e-12
.model switch_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends
