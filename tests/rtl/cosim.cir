* loop_cosim through d_cosim and icarus
.param vdd=0.7

vclock clock 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
aclock [clock] [clock_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* rst_n, code[7:0], region[4:0], lead, load, gain[5:0], preset_residue[5:0], preset[15:0] from a table
astimulus [rst_n_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d region4_d region3_d region2_d region1_d region0_d lead_d load_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d preset_residue5_d preset_residue4_d preset_residue3_d preset_residue2_d preset_residue1_d preset_residue0_d preset15_d preset14_d preset13_d preset12_d preset11_d preset10_d preset9_d preset8_d preset7_d preset6_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d] stimulus
.model stimulus d_source(input_file="cosim_stimulus.txt")

* each port most significant bit first, in the order that loop_cosim declares them
alogic [preset15_d preset14_d preset13_d preset12_d preset11_d preset10_d preset9_d preset8_d preset7_d preset6_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d preset_residue5_d preset_residue4_d preset_residue3_d preset_residue2_d preset_residue1_d preset_residue0_d gain5_d gain4_d gain3_d gain2_d gain1_d gain0_d load_d lead_d region4_d region3_d region2_d region1_d region0_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_n_d clock_d] [residue5_d residue4_d residue3_d residue2_d residue1_d residue0_d dac_code9_d dac_code8_d dac_code7_d dac_code6_d dac_code5_d dac_code4_d dac_code3_d dac_code2_d dac_code1_d dac_code0_d accumulator15_d accumulator14_d accumulator13_d accumulator12_d accumulator11_d accumulator10_d accumulator9_d accumulator8_d accumulator7_d accumulator6_d accumulator5_d accumulator4_d accumulator3_d accumulator2_d accumulator1_d accumulator0_d binary_n4_d binary_n3_d binary_n2_d binary_n1_d binary_n0_d unary_n30_d unary_n29_d unary_n28_d unary_n27_d unary_n26_d unary_n25_d unary_n24_d unary_n23_d unary_n22_d unary_n21_d unary_n20_d unary_n19_d unary_n18_d unary_n17_d unary_n16_d unary_n15_d unary_n14_d unary_n13_d unary_n12_d unary_n11_d unary_n10_d unary_n9_d unary_n8_d unary_n7_d unary_n6_d unary_n5_d unary_n4_d unary_n3_d unary_n2_d unary_n1_d unary_n0_d ext_on_d] loop
.model loop d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=10p

aout [residue5_d residue4_d residue3_d residue2_d residue1_d residue0_d dac_code9_d dac_code8_d dac_code7_d dac_code6_d dac_code5_d dac_code4_d dac_code3_d dac_code2_d dac_code1_d dac_code0_d accumulator15_d accumulator14_d accumulator13_d accumulator12_d accumulator11_d accumulator10_d accumulator9_d accumulator8_d accumulator7_d accumulator6_d accumulator5_d accumulator4_d accumulator3_d accumulator2_d accumulator1_d accumulator0_d binary_n4_d binary_n3_d binary_n2_d binary_n1_d binary_n0_d unary_n30_d unary_n29_d unary_n28_d unary_n27_d unary_n26_d unary_n25_d unary_n24_d unary_n23_d unary_n22_d unary_n21_d unary_n20_d unary_n19_d unary_n18_d unary_n17_d unary_n16_d unary_n15_d unary_n14_d unary_n13_d unary_n12_d unary_n11_d unary_n10_d unary_n9_d unary_n8_d unary_n7_d unary_n6_d unary_n5_d unary_n4_d unary_n3_d unary_n2_d unary_n1_d unary_n0_d ext_on_d] [residue5 residue4 residue3 residue2 residue1 residue0 dac_code9 dac_code8 dac_code7 dac_code6 dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 accumulator15 accumulator14 accumulator13 accumulator12 accumulator11 accumulator10 accumulator9 accumulator8 accumulator7 accumulator6 accumulator5 accumulator4 accumulator3 accumulator2 accumulator1 accumulator0 binary_n4 binary_n3 binary_n2 binary_n1 binary_n0 unary_n30 unary_n29 unary_n28 unary_n27 unary_n26 unary_n25 unary_n24 unary_n23 unary_n22 unary_n21 unary_n20 unary_n19 unary_n18 unary_n17 unary_n16 unary_n15 unary_n14 unary_n13 unary_n12 unary_n11 unary_n10 unary_n9 unary_n8 unary_n7 unary_n6 unary_n5 unary_n4 unary_n3 unary_n2 unary_n1 unary_n0 ext_on] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

.control
tran 0.5n 160n
linearize
set wr_singlescale
set wr_vecnames
wrdata cosim.txt v(clock) v(ext_on) v(accumulator0) v(accumulator1) v(accumulator2) v(accumulator3) v(accumulator4) v(accumulator5) v(accumulator6) v(accumulator7) v(accumulator8) v(accumulator9) v(accumulator10) v(accumulator11) v(accumulator12) v(accumulator13) v(accumulator14) v(accumulator15) v(dac_code0) v(dac_code1) v(dac_code2) v(dac_code3) v(dac_code4) v(dac_code5) v(dac_code6) v(dac_code7) v(dac_code8) v(dac_code9) v(residue0) v(residue1) v(residue2) v(residue3) v(residue4) v(residue5) v(unary_n0) v(unary_n9) v(unary_n10) v(binary_n0) v(binary_n4)
.endc
.end
