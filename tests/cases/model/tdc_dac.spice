* tdc_dac
.subckt tdc_dac trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ibias bias_tdc vtail
+ fast vdd vss
.ends
.subckt ring vtail ring_top rail band[4] band[3] band[2] band[1] band[0] out vdd vss
.ends
