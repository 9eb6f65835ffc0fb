.subckt tdc_behavioural ref fb ext_on
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0 lead bias vdd vss
+ step=15.625p unit=125p edge_time=10p
aref [ref] [ref_d] tdc_sense
afb [fb] [fb_d] tdc_sense
aext [ext_on] [ext_d] tdc_sense

* flash line with stop delayed by four and a half steps
aflash1 ref_d tap1 tdc_step
aflash2 tap1 tap2 tdc_step
aflash3 tap2 tap3 tdc_step
aflash4 tap3 tap4 tdc_step
aflash5 tap4 tap5 tdc_step
aflash6 tap5 tap6 tdc_step
aflash7 tap6 tap7 tdc_step
aflash8 tap7 tap8 tdc_step
astop fb_d stop_d tdc_stop
acode0 tap1 stop_d null null code0_d null tdc_flop
acode1 tap2 stop_d null null code1_d null tdc_flop
acode2 tap3 stop_d null null code2_d null tdc_flop
acode3 tap4 stop_d null null code3_d null tdc_flop
acode4 tap5 stop_d null null code4_d null tdc_flop
acode5 tap6 stop_d null null code5_d null tdc_flop
acode6 tap7 stop_d null null code6_d null tdc_flop
acode7 tap8 stop_d null null code7_d null tdc_flop

* extension from the first edge to the second
afirst [ref_d fb_d] first_d tdc_or
asecond [ref_d fb_d] second_d tdc_and
aunit0 first_d late0_d tdc_unit0
aregion0 late0_d second_d null null passed0_d null tdc_flop
agated0 [passed0_d ext_d] region0_d tdc_gate
aunit1 first_d late1_d tdc_unit1
aregion1 late1_d second_d null null passed1_d null tdc_flop
agated1 [passed1_d ext_d] region1_d tdc_gate
aunit2 first_d late2_d tdc_unit2
aregion2 late2_d second_d null null passed2_d null tdc_flop
agated2 [passed2_d ext_d] region2_d tdc_gate
aunit3 first_d late3_d tdc_unit3
aregion3 late3_d second_d null null passed3_d null tdc_flop
agated3 [passed3_d ext_d] region3_d tdc_gate
aunit4 first_d late4_d tdc_unit4
aregion4 late4_d second_d null null passed4_d null tdc_flop
agated4 [passed4_d ext_d] region4_d tdc_gate
alead ref_d fb_d null null lead_d null tdc_flop

aout [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d region4_d region3_d region2_d region1_d region0_d lead_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 region4 region3 region2 region1 region0 lead] tdc_drive
.model tdc_sense adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
.model tdc_step d_buffer rise_delay={step} fall_delay={step}
.model tdc_stop d_buffer rise_delay={4.5 * step} fall_delay={4.5 * step}
.model tdc_unit0 d_buffer rise_delay={1 * unit} fall_delay={1 * unit}
.model tdc_unit1 d_buffer rise_delay={2 * unit} fall_delay={2 * unit}
.model tdc_unit2 d_buffer rise_delay={4 * unit} fall_delay={4 * unit}
.model tdc_unit3 d_buffer rise_delay={8 * unit} fall_delay={8 * unit}
.model tdc_unit4 d_buffer rise_delay={16 * unit} fall_delay={16 * unit}
.model tdc_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model tdc_or d_or rise_delay=1e-12 fall_delay=1e-12
.model tdc_and d_and rise_delay=1e-12 fall_delay=1e-12
.model tdc_gate d_and rise_delay=1e-12 fall_delay=1e-12
.model tdc_drive dac_bridge out_low=0 out_high={vdd} t_rise={edge_time} t_fall={edge_time}
.ends
