* The module draws the divided edge at the ring edge that makes it. The fb
* edge leaves the divider a fixed delay later, so a steering pulse that ends
* on an fb edge cannot move that edge. The delay is added here in the event
* domain, and the module's phase leads by the same delay, so the first fb
* edge still rises at first_edge. The bridge sees the module's edge only at
* a time point, so the module takes 40 steps over its 20 ps edge, and the fb
* edge lands within half a picosecond.
.subckt oscillator_behavioural rail band divide fb ring_clock vdd vss
+ fdivided=250e6 i_rail=2.5e-3 v_center=0.35 i_band=0 i_band2=0 r_voltage=15 r_voltage2=0
+ w_low=-0.1 w_high=0.1 f_center=3.75e9 i_center=2.5e-3 band_center=5 f_band=0 f_band2=0
+ f_band3=0 gamma=0.8 gamma_band=0 gamma_band2=0 gamma_current=0 u_low=-1 u_high=1
+ delay=40p first_edge=1n start=0 edge_time=20p edge_steps=40 ring_clock_on=0
nosc rail band divide divided ring_clock phase vss vss oscillator_core
rphase phase vss 1g
.model oscillator_core oscillator vdd={vdd} fdivided={fdivided}
+ i_rail={i_rail} v_center={v_center} i_band={i_band} i_band2={i_band2}
+ r_voltage={r_voltage} r_voltage2={r_voltage2} w_low={w_low} w_high={w_high}
+ f_center={f_center} i_center={i_center} band_center={band_center}
+ f_band={f_band} f_band2={f_band2} f_band3={f_band3} gamma={gamma}
+ gamma_band={gamma_band} gamma_band2={gamma_band2} gamma_current={gamma_current}
+ u_low={u_low} u_high={u_high} first_edge={first_edge - delay} start={start}
+ edge_time={edge_time} edge_steps={edge_steps} ring_clock_on={ring_clock_on}
rdivided divided vss 1g
adivided [divided] [divided_d] divided_sense
afb_delay divided_d fb_d divider_delay
afb [fb_d] [fb] fb_drive
.model divided_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model divider_delay d_buffer rise_delay={max(delay - 11p, 1p)} fall_delay={max(delay - 11p, 1p)}
.model fb_drive dac_bridge out_low=0 out_high={vdd} t_rise={edge_time} t_fall={edge_time}
.ends
