.subckt loop_settling
+ ref_in gate ext_on unary_n30 unary_n29 unary_n28 unary_n27 unary_n26
+ unary_n25 unary_n24 unary_n23 unary_n22 unary_n21 unary_n20 unary_n19 unary_n18
+ unary_n17 unary_n16 unary_n15 unary_n14 unary_n13 unary_n12 unary_n11 unary_n10
+ unary_n9 unary_n8 unary_n7 unary_n6 unary_n5 unary_n4 unary_n3 unary_n2
+ unary_n1 unary_n0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0 code7
+ code6 code5 code4 code3 code2 code1 code0 region4
+ region3 region2 region1 region0 lead trim6 trim5 trim4
+ trim3 trim2 trim1 trim0 fast rail ref fb vdd vss

xref ref_in ref vdd vss ref_buffer
xpfd ref fb gate up upb dn dnb vdd vss pfd
xbias ibias vdd vss bias
xtdc_dac
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias
+ bias_tdc vtail fast vdd vss tdc_dac
xtdc ref fb ext_on
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0 lead bias_tdc vdd
+ vss tdc

* The ring's inverters, cap banks, ring buffer and divider are the
* current-controlled oscillator that the deck puts at rail. The ring's own
* tail device stays, as ring_tail, which the deck writes from the ring cell.
xsteering up upb dn dnb ring_top rail vdd vss steering
xtail vtail ring_top vdd vss ring_tail
xintegral_dac
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0 vtail ring_top vdd vss
+ integral_dac

cref ref vss 'cwire*cscale'
cfb fb vss 'cwire*cscale'
cup up vss 'cwire*cscale'
cupb upb vss 'cwire*cscale'
cdn dn vss 'cwire*cscale'
cdnb dnb vss 'cwire*cscale'
cibias ibias vss 'cwire*cscale'
cbias_tdc bias_tdc vss 'cwire*cscale'
cvtail vtail vss 'cwire*cscale'
cring_top ring_top vss 'cwire*cscale'
crail rail vss 'cwire*cscale'
.ends

.subckt loop
+ ref_in gate ext_on unary_n30 unary_n29 unary_n28 unary_n27 unary_n26
+ unary_n25 unary_n24 unary_n23 unary_n22 unary_n21 unary_n20 unary_n19 unary_n18
+ unary_n17 unary_n16 unary_n15 unary_n14 unary_n13 unary_n12 unary_n11 unary_n10
+ unary_n9 unary_n8 unary_n7 unary_n6 unary_n5 unary_n4 unary_n3 unary_n2
+ unary_n1 unary_n0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0 code7
+ code6 code5 code4 code3 code2 code1 code0 region4
+ region3 region2 region1 region0 lead trim6 trim5 trim4
+ trim3 trim2 trim1 trim0 fast band4 band3 band2 band1
+ band0 p2 p1 p0 sel rst_n ref_lost ack
+ ack_ref early ring_clock clock_out ref fb vdd vss

xref ref_in ref vdd vss ref_buffer
xpfd ref fb gate up upb dn dnb vdd vss pfd
xbias ibias vdd vss bias
xtdc_dac
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias
+ bias_tdc vtail fast vdd vss tdc_dac
xtdc ref fb ext_on
+ code7 code6 code5 code4 code3 code2 code1 code0
+ region4 region3 region2 region1 region0 lead bias_tdc vdd
+ vss tdc
xsteering up upb dn dnb ring_top rail vdd vss steering
xring vtail ring_top rail
+ band4 band3 band2 band1 band0 ring_out vdd vss
+ ring
xintegral_dac
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0 vtail ring_top vdd vss
+ integral_dac
xring_buffer ring_out ring_clock vdd vss ring_buffer
xdivider ring_clock p2 p1 p0 fb vdd vss divider
xclock_switch ring_clock ref sel rst_n ref_lost ack ack_ref clock_out vdd vss clock_switch
xbbpd ref even odd replica unloaded early vdd vss bbpd
xreplica even replica bias_tdc vdd vss delay_unit k=32
xunloaded odd unloaded bias_tdc vdd vss delay_unit k=0
cref ref vss 'cwire*cscale'
cfb fb vss 'cwire*cscale'
cup up vss 'cwire*cscale'
cupb upb vss 'cwire*cscale'
cdn dn vss 'cwire*cscale'
cdnb dnb vss 'cwire*cscale'
cibias ibias vss 'cwire*cscale'
cbias_tdc bias_tdc vss 'cwire*cscale'
cvtail vtail vss 'cwire*cscale'
cring_top ring_top vss 'cwire*cscale'
crail rail vss 'cwire*cscale'
cring_out ring_out vss 'cwire*cscale'
cring_clock ring_clock vss 'cwire*cscale'
cack_ref ack_ref vss 'cwire*cscale'
ceven even vss 'cwire*cscale'
codd odd vss 'cwire*cscale'
creplica replica vss 'cwire*cscale'
cunloaded unloaded vss 'cwire*cscale'
cearly early vss 'cwire*cscale'
.ends
