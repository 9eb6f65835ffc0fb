.subckt oscillator_behavioural up dn
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ fb vdd vss
+ divide=15 fnominal=3.75e9 fcenter=3.75e9 code_center=512 slope=0 curvature=0
+ steer_up=0.18 steer_dn=0.18 first_edge=1n start=0 edge_time=20p delay=100p

* dac code as a voltage, one volt a code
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

* The divided edge follows the ring edge by the divider's delay, so a
* steering pulse reaches the phase that sets the next fb edge that much
* later. The delay acts on the steering inputs in the event domain.
asteer_sense [up dn] [up_d dn_d] steer_sense
aup_delay up_d up_late_d steer_delay
adn_delay dn_d dn_late_d steer_delay
asteer_drive [up_late_d dn_late_d] [up_late dn_late] steer_drive
nosc code up_late dn_late fb vss oscillator_core
.model oscillator_core oscillator_model vdd={vdd} divide={divide} fnominal={fnominal}
+ fcenter={fcenter} code_center={code_center} slope={slope} curvature={curvature}
+ steer_up={steer_up} steer_dn={steer_dn} first_edge={first_edge} start={start}
+ edge_time={edge_time}
.model steer_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model steer_delay d_buffer rise_delay={max(delay - 1p - 5p, 1p)} fall_delay={max(delay - 1p - 5p, 1p)}
.model steer_drive dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.ends
