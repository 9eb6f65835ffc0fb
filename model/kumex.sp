.subckt kumex_behavioural ref gate ext_on
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 band4 band3 band2 band1 band0 p2 p1 p0
+ fast sel rst_n ref_lost
+ code7 code6 code5 code4 code3 code2 code1 code0 region4 region3 region2 region1 region0 lead
+ early ack_pll ack_ref fb ring_clock vdd vss
+ unit_zero=3521.8 unit_slope=-18.83 filter_seconds=0.53u bypass_seconds=20n
+ dac_ratio=1.99e-4 steer_up=0.22 steer_dn=0.22 delay=39.4p
+ step=15.625p unit=125p replica_zero=0 replica_charge=9.04e-6 stuck=-1
+ drift_rate=0 drift_start=0 tdc_edge=10p

xtdc_dac trim6 trim5 trim4 trim3 trim2 trim1 trim0 fast unit vtail vdd vss tdc_dac_behavioural
+ unit_zero={unit_zero} unit_slope={unit_slope} filter_seconds={filter_seconds} bypass_seconds={bypass_seconds}
xbbpd ref unit early vdd vss bbpd_behavioural replica_zero={replica_zero} replica_charge={replica_charge} stuck={stuck}
xpfd ref fb gate up upb dn dnb vdd vss pfd_behavioural
xsteering up dn tail dac rail vdd vss steering_behavioural steer_up={steer_up} steer_dn={steer_dn}
+ drift_rate={drift_rate} drift_start={drift_start}
xdac
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ vtail dac vdd vss integral_dac_behavioural dac_ratio={dac_ratio}
xring vtail band4 band3 band2 band1 band0 divide rail tail fb ring_clock vdd vss ring_behavioural delay={delay}
xdivider p2 p1 p0 fb divide vdd vss divider_behavioural
xtdc ref fb ext_on code7 code6 code5 code4 code3 code2 code1 code0 region4 region3 region2 region1 region0 lead
+ vss vdd vss tdc_behavioural step={step} unit={unit} edge_time={tdc_edge}
xswitch ref fb sel rst_n ref_lost ack_pll ack_ref vdd vss clock_switch_behavioural
.ends
