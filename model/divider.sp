.subckt divider_behavioural p2 p1 p0 fb divide vdd vss

* the program is retimed on the fb edge, so N changes at a cycle boundary
asense [p2 p1 p0 fb] [p2_d p1_d p0_d fb_d] divider_sense
aretime2 p2_d fb_d null null q2_d null divider_flop
aretime1 p1_d fb_d null null q1_d null divider_flop
aretime0 p0_d fb_d null null q0_d null divider_flop
adrive [q2_d q1_d q0_d] [q2 q1 q0] divider_drive
rdivide divide vss 1
idivide vss divide 8
gdivide_q2 vss divide q2 vss {4 / vdd}
gdivide_q1 vss divide q1 vss {2 / vdd}
gdivide_q0 vss divide q0 vss {1 / vdd}
.model divider_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model divider_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model divider_drive dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
.ends
