.subckt integral_dac_behavioural
+ unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23
+ unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15
+ unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7
+ unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 binary_n4
+ binary_n3 binary_n2 binary_n1 binary_n0
+ vtail dac vdd vss dac_ratio=1.99e-4

* code from the active-low controls, one volt a code, as a sum of
* linear sources, which cost far less than one long expression
rcode code vss 1
icode vss code 1023
gcode_unary_n30 vss code unary_n30 vss {-32 / vdd}
gcode_unary_n29 vss code unary_n29 vss {-32 / vdd}
gcode_unary_n28 vss code unary_n28 vss {-32 / vdd}
gcode_unary_n27 vss code unary_n27 vss {-32 / vdd}
gcode_unary_n26 vss code unary_n26 vss {-32 / vdd}
gcode_unary_n25 vss code unary_n25 vss {-32 / vdd}
gcode_unary_n24 vss code unary_n24 vss {-32 / vdd}
gcode_unary_n23 vss code unary_n23 vss {-32 / vdd}
gcode_unary_n22 vss code unary_n22 vss {-32 / vdd}
gcode_unary_n21 vss code unary_n21 vss {-32 / vdd}
gcode_unary_n20 vss code unary_n20 vss {-32 / vdd}
gcode_unary_n19 vss code unary_n19 vss {-32 / vdd}
gcode_unary_n18 vss code unary_n18 vss {-32 / vdd}
gcode_unary_n17 vss code unary_n17 vss {-32 / vdd}
gcode_unary_n16 vss code unary_n16 vss {-32 / vdd}
gcode_unary_n15 vss code unary_n15 vss {-32 / vdd}
gcode_unary_n14 vss code unary_n14 vss {-32 / vdd}
gcode_unary_n13 vss code unary_n13 vss {-32 / vdd}
gcode_unary_n12 vss code unary_n12 vss {-32 / vdd}
gcode_unary_n11 vss code unary_n11 vss {-32 / vdd}
gcode_unary_n10 vss code unary_n10 vss {-32 / vdd}
gcode_unary_n9 vss code unary_n9 vss {-32 / vdd}
gcode_unary_n8 vss code unary_n8 vss {-32 / vdd}
gcode_unary_n7 vss code unary_n7 vss {-32 / vdd}
gcode_unary_n6 vss code unary_n6 vss {-32 / vdd}
gcode_unary_n5 vss code unary_n5 vss {-32 / vdd}
gcode_unary_n4 vss code unary_n4 vss {-32 / vdd}
gcode_unary_n3 vss code unary_n3 vss {-32 / vdd}
gcode_unary_n2 vss code unary_n2 vss {-32 / vdd}
gcode_unary_n1 vss code unary_n1 vss {-32 / vdd}
gcode_unary_n0 vss code unary_n0 vss {-32 / vdd}
gcode_binary_n4 vss code binary_n4 vss {-16 / vdd}
gcode_binary_n3 vss code binary_n3 vss {-8 / vdd}
gcode_binary_n2 vss code binary_n2 vss {-4 / vdd}
gcode_binary_n1 vss code binary_n1 vss {-2 / vdd}
gcode_binary_n0 vss code binary_n0 vss {-1 / vdd}

* dac current, one volt a microamp, a share of the tail's current a code
bdac dac vss v = dac_ratio * v(vtail, vss) * v(code, vss)
.ends
