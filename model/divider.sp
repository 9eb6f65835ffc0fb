.subckt divider_behavioural p2 p1 p0 fb divide vdd vss

* the program is retimed on the fb edge, so N changes at a cycle boundary
asense [p2 p1 p0 fb] [p2_d p1_d p0_d fb_d] divider_sense
aretime2 p2_d fb_d null null q2_d null divider_flop
aretime1 p1_d fb_d null null q1_d null divider_flop
aretime0 p0_d fb_d null null q0_d null divider_flop
adrive [q2_d q1_d q0_d] [q2 q1 q0] divider_drive
bdivide divide vss v = 8 + (4 * v(q2, vss) + 2 * v(q1, vss) + v(q0, vss)) / max(v(vdd, vss), 0.1)
rdivide divide vss 1g
.model divider_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model divider_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model divider_drive dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
.ends
