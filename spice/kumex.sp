.subckt kumex ref_in clk_tile
+ gate ext_on unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25
+ unary_n24 unary_n23 unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17
+ unary_n16 unary_n15 unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9
+ unary_n8 unary_n7 unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1
+ unary_n0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0 code7 code6
+ code5 code4 code3 code2 code1 code0 region4 region3
+ region2 region1 region0 lead trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 fast band4 band3 band2 band1 band0
+ p2 p1 p0 sel rst_n ref_lost ack ack_ref early ring_clock ref
+ fb vdd vdd_spine vss
xloop ref_in
+ gate ext_on unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25
+ unary_n24 unary_n23 unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17
+ unary_n16 unary_n15 unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9
+ unary_n8 unary_n7 unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1
+ unary_n0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0 code7 code6
+ code5 code4 code3 code2 code1 code0 region4 region3
+ region2 region1 region0 lead trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 fast band4 band3 band2 band1 band0
+ p2 p1 p0 sel rst_n ref_lost ack ack_ref early ring_clock
+ clock_out ref fb vdd vss loop
xspine clock_out clk_tile vdd_spine vss spine
cclock_out clock_out vss 'cwire*cscale'
.ends
