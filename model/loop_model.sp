.subckt loop_model ref_in gate ext_on
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0
+ lead ref fb vdd vss
+ fcenter=3.75e9 code_center=512 slope=0 curvature=0 steer_up=0.18 steer_dn=0.18 first_edge=1n
+ start=0 delay=100p

* the reference buffer is the threshold of each behavioural input
rref ref_in ref 1m
xpfd ref fb gate up upb dn dnb vdd vss pfd_behavioural
xoscillator up dn
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ fb vdd vss oscillator_behavioural fcenter={fcenter} code_center={code_center} slope={slope}
+ curvature={curvature} steer_up={steer_up} steer_dn={steer_dn} first_edge={first_edge}
+ start={start} delay={delay}
xtdc ref fb ext_on
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0
+ lead vss vdd vss tdc_behavioural
cfb fb vss 'cwire'
.ends
