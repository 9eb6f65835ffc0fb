.subckt loop_model ref_in gate ext_on
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0
+ lead ref fb vdd vss
+ band=5 divide=15 i_lock=2.5e-3 code_lock=512 i_code=0.6e-6 steer_up=0.22 steer_dn=0.22
+ fdivided=250e6 i_rail=2.5e-3 v_center=0.35 i_band=0 i_band2=0 r_voltage=15 r_voltage2=0
+ w_low=-0.1 w_high=0.1 f_center=3.75e9 i_center=2.5e-3 band_center=5 f_band=0 f_band2=0
+ f_band3=0 gamma=0.8 gamma_band=0 gamma_band2=0 gamma_current=0 u_low=-1 u_high=1
+ delay=40p first_edge=1n start=0

* the reference buffer is the threshold of each behavioural input
rref ref_in ref 1m
xpfd ref fb gate up upb dn dnb vdd vss pfd_behavioural

* Tail, integral DAC and steering as one current into the rail: the tail and
* DAC current of the code, and UP adding or DN removing a fixed share of it.
bcode code vss v = 1023 - (
+ 32 * v(unary_n30, vss) + 32 * v(unary_n29, vss) + 32 * v(unary_n28, vss) + 32 * v(unary_n27, vss)
+ + 32 * v(unary_n26, vss) + 32 * v(unary_n25, vss) + 32 * v(unary_n24, vss) + 32 * v(unary_n23, vss)
+ + 32 * v(unary_n22, vss) + 32 * v(unary_n21, vss) + 32 * v(unary_n20, vss) + 32 * v(unary_n19, vss)
+ + 32 * v(unary_n18, vss) + 32 * v(unary_n17, vss) + 32 * v(unary_n16, vss) + 32 * v(unary_n15, vss)
+ + 32 * v(unary_n14, vss) + 32 * v(unary_n13, vss) + 32 * v(unary_n12, vss) + 32 * v(unary_n11, vss)
+ + 32 * v(unary_n10, vss) + 32 * v(unary_n9, vss) + 32 * v(unary_n8, vss) + 32 * v(unary_n7, vss)
+ + 32 * v(unary_n6, vss) + 32 * v(unary_n5, vss) + 32 * v(unary_n4, vss) + 32 * v(unary_n3, vss)
+ + 32 * v(unary_n2, vss) + 32 * v(unary_n1, vss) + 32 * v(unary_n0, vss) + 16 * v(binary_n4, vss)
+ + 8 * v(binary_n3, vss) + 4 * v(binary_n2, vss) + 2 * v(binary_n1, vss) + 1 * v(binary_n0, vss)
+ ) / max(v(vdd, vss), 0.1)
rcode code vss 1g
brail vdd rail i = (i_lock + i_code * (v(code, vss) - code_lock))
+ * (1 + steer_up * min(max(v(up, vss) / v(vdd, vss), 0), 1) - steer_dn * min(max(v(dn, vss) / v(vdd, vss), 0), 1))
crail rail vss 'cwire'
vband band vss {band}
vdivide divide vss {divide}
xoscillator rail band divide fb ring_clock vdd vss oscillator_behavioural
+ fdivided={fdivided} i_rail={i_rail} v_center={v_center} i_band={i_band} i_band2={i_band2}
+ r_voltage={r_voltage} r_voltage2={r_voltage2} w_low={w_low} w_high={w_high}
+ f_center={f_center} i_center={i_center} band_center={band_center}
+ f_band={f_band} f_band2={f_band2} f_band3={f_band3} gamma={gamma}
+ gamma_band={gamma_band} gamma_band2={gamma_band2} gamma_current={gamma_current}
+ u_low={u_low} u_high={u_high} delay={delay} first_edge={first_edge} start={start}
xtdc ref fb ext_on
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0
+ lead vss vdd vss tdc_behavioural
cfb fb vss 'cwire'
.ends
