v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=ref}
C {ipin.sym} 40 70 0 0 {name=p2 lab=fb}
C {ipin.sym} 40 100 0 0 {name=p3 lab=ext_on}
C {opin.sym} 40 130 0 0 {name=p4 lab=code[7:0]}
C {opin.sym} 40 160 0 0 {name=p5 lab=region[4:0]}
C {opin.sym} 40 190 0 0 {name=p6 lab=lead}
C {ipin.sym} 40 220 0 0 {name=p7 lab=bias}
C {iopin.sym} 40 250 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 280 0 0 {name=p9 lab=vss}
C {flash_line.sym} 200 100 0 0 {name=x1 }
C {lab_pin.sym} 120 100 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 120 120 0 0 {name=l2 sig_type=std_logic lab=fb}
C {lab_pin.sym} 120 140 0 0 {name=l3 sig_type=std_logic lab=code[7:0]}
C {lab_pin.sym} 120 160 0 0 {name=l4 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 180 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {flash: start on ref, stop on fb} 160 230 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l7 sig_type=std_logic lab=or_top}
C {lab_pin.sym} 440 100 0 0 {name=l8 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 130 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {or-and-invert: first of ref and fb while ext_on} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l11 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 700 100 0 0 {name=l12 sig_type=std_logic lab=fb}
C {lab_pin.sym} 740 130 0 0 {name=l13 sig_type=std_logic lab=or_top}
C {lab_pin.sym} 740 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N3 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l15 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 960 100 0 0 {name=l16 sig_type=std_logic lab=ext_on}
C {lab_pin.sym} 1000 130 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {1 fin: holds first low while ext_on is low} 940 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l19 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 1220 100 0 0 {name=l20 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 130 0 0 {name=l21 sig_type=std_logic lab=and_low}
C {lab_pin.sym} 1260 100 0 0 {name=l22 sig_type=std_logic lab=vss}
T {2 fins: either input pulls down} 1200 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1520 70 0 0 {name=l23 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 1480 100 0 0 {name=l24 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1520 130 0 0 {name=l25 sig_type=std_logic lab=and_low}
C {lab_pin.sym} 1520 100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {2 fins: either input pulls down} 1460 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l27 sig_type=std_logic lab=and_low}
C {lab_pin.sym} 1740 100 0 0 {name=l28 sig_type=std_logic lab=ext_on}
C {lab_pin.sym} 1780 130 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {4 fins: in series with either input} 1720 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 100 0 0 {name=N7 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2040 70 0 0 {name=l31 sig_type=std_logic lab=first}
C {lab_pin.sym} 2000 100 0 0 {name=l32 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 2040 130 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {4 fins: drives five unit inputs} 1980 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 300 0 0 {name=N8 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 220 270 0 0 {name=l35 sig_type=std_logic lab=first}
C {lab_pin.sym} 180 300 0 0 {name=l36 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 220 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {4 fins: drives five unit inputs} 160 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 300 0 0 {name=N9 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l39 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 440 300 0 0 {name=l40 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 330 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {nand: second of ref and fb} 420 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 300 0 0 {name=N10 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 270 0 0 {name=l43 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 700 300 0 0 {name=l44 sig_type=std_logic lab=fb}
C {lab_pin.sym} 740 330 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {2 fins: either input pulls up} 680 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 300 0 0 {name=N11 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l47 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 960 300 0 0 {name=l48 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1000 330 0 0 {name=l49 sig_type=std_logic lab=nand_low}
C {lab_pin.sym} 1000 300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 fins: n stack of two} 940 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 300 0 0 {name=N12 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 270 0 0 {name=l51 sig_type=std_logic lab=nand_low}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1260 330 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2 fins: n stack of two} 1200 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 300 0 0 {name=N13 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1520 270 0 0 {name=l55 sig_type=std_logic lab=second}
C {lab_pin.sym} 1480 300 0 0 {name=l56 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 1520 330 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {2 fins: one unit input} 1460 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 300 0 0 {name=N14 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 270 0 0 {name=l59 sig_type=std_logic lab=second}
C {lab_pin.sym} 1740 300 0 0 {name=l60 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 1780 330 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l62 sig_type=std_logic lab=vss}
T {2 fins: one unit input} 1720 345 0 0 0.2 0.2 {}
C {delay_unit.sym} 2020 300 0 0 {name=x2 k=1}
C {lab_pin.sym} 1940 300 0 0 {name=l63 sig_type=std_logic lab=first}
C {lab_pin.sym} 1940 320 0 0 {name=l64 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1940 340 0 0 {name=l65 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1940 360 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 380 0 0 {name=l67 sig_type=std_logic lab=vss}
T {extension unit of 1 c units} 1980 410 0 0 0.2 0.2 {}
C {delay_unit.sym} 200 500 0 0 {name=x3 k=2}
C {lab_pin.sym} 120 500 0 0 {name=l68 sig_type=std_logic lab=first}
C {lab_pin.sym} 120 520 0 0 {name=l69 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 120 540 0 0 {name=l70 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 560 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=l72 sig_type=std_logic lab=vss}
T {extension unit of 2 c units} 160 610 0 0 0.2 0.2 {}
C {delay_unit.sym} 460 500 0 0 {name=x4 k=4}
C {lab_pin.sym} 380 500 0 0 {name=l73 sig_type=std_logic lab=first}
C {lab_pin.sym} 380 520 0 0 {name=l74 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 380 540 0 0 {name=l75 sig_type=std_logic lab=bias}
C {lab_pin.sym} 380 560 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 580 0 0 {name=l77 sig_type=std_logic lab=vss}
T {extension unit of 4 c units} 420 610 0 0 0.2 0.2 {}
C {delay_unit.sym} 720 500 0 0 {name=x5 k=8}
C {lab_pin.sym} 640 500 0 0 {name=l78 sig_type=std_logic lab=first}
C {lab_pin.sym} 640 520 0 0 {name=l79 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 640 540 0 0 {name=l80 sig_type=std_logic lab=bias}
C {lab_pin.sym} 640 560 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 580 0 0 {name=l82 sig_type=std_logic lab=vss}
T {extension unit of 8 c units} 680 610 0 0 0.2 0.2 {}
C {delay_unit.sym} 980 500 0 0 {name=x6 k=16}
C {lab_pin.sym} 900 500 0 0 {name=l83 sig_type=std_logic lab=first}
C {lab_pin.sym} 900 520 0 0 {name=l84 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 900 540 0 0 {name=l85 sig_type=std_logic lab=bias}
C {lab_pin.sym} 900 560 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 580 0 0 {name=l87 sig_type=std_logic lab=vss}
T {extension unit of 16 c units} 940 610 0 0 0.2 0.2 {}
C {delay_unit.sym} 1240 500 0 0 {name=x7 k=0}
C {lab_pin.sym} 1160 500 0 0 {name=l88 sig_type=std_logic lab=second}
C {lab_pin.sym} 1160 520 0 0 {name=l89 sig_type=std_logic lab=sample_ramp}
C {lab_pin.sym} 1160 540 0 0 {name=l90 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1160 560 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 580 0 0 {name=l92 sig_type=std_logic lab=vss}
T {unloaded unit: samples on the second edge} 1200 610 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 500 0 0 {name=N15 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1520 470 0 0 {name=l93 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1480 500 0 0 {name=l94 sig_type=std_logic lab=sample_ramp}
C {lab_pin.sym} 1520 530 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 500 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {4 fins: clocks five flops} 1460 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 500 0 0 {name=N16 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 470 0 0 {name=l97 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1740 500 0 0 {name=l98 sig_type=std_logic lab=sample_ramp}
C {lab_pin.sym} 1780 530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {4 fins: clocks five flops} 1720 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 500 0 0 {name=N17 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2040 470 0 0 {name=l101 sig_type=std_logic lab=r0_a}
C {lab_pin.sym} 2000 500 0 0 {name=l102 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 2040 530 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 500 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {2 fins: data, p stack of two} 1980 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 700 0 0 {name=N18 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 670 0 0 {name=l105 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 180 700 0 0 {name=l106 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 220 730 0 0 {name=l107 sig_type=std_logic lab=r0_a}
C {lab_pin.sym} 220 700 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 160 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 700 0 0 {name=N19 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 670 0 0 {name=l109 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 440 700 0 0 {name=l110 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 480 730 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1 fin: data} 420 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 700 0 0 {name=N20 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 670 0 0 {name=l113 sig_type=std_logic lab=r0_y}
C {lab_pin.sym} 700 700 0 0 {name=l114 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 740 730 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 680 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 700 0 0 {name=N21 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l117 sig_type=std_logic lab=r0_b}
C {lab_pin.sym} 960 700 0 0 {name=l118 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 1000 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l120 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 940 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 700 0 0 {name=N22 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 670 0 0 {name=l121 sig_type=std_logic lab=r0_y}
C {lab_pin.sym} 1220 700 0 0 {name=l122 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1260 730 0 0 {name=l123 sig_type=std_logic lab=r0_b}
C {lab_pin.sym} 1260 700 0 0 {name=l124 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 1200 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 700 0 0 {name=N23 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 670 0 0 {name=l125 sig_type=std_logic lab=region[0]}
C {lab_pin.sym} 1480 700 0 0 {name=l126 sig_type=std_logic lab=r0_y}
C {lab_pin.sym} 1520 730 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 700 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 1460 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 700 0 0 {name=N24 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 670 0 0 {name=l129 sig_type=std_logic lab=r0_c}
C {lab_pin.sym} 1740 700 0 0 {name=l130 sig_type=std_logic lab=r0_y}
C {lab_pin.sym} 1780 730 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 700 0 0 {name=l132 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1720 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 700 0 0 {name=N25 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 670 0 0 {name=l133 sig_type=std_logic lab=region[0]}
C {lab_pin.sym} 2000 700 0 0 {name=l134 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 2040 730 0 0 {name=l135 sig_type=std_logic lab=r0_c}
C {lab_pin.sym} 2040 700 0 0 {name=l136 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 1980 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 900 0 0 {name=N26 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 870 0 0 {name=l137 sig_type=std_logic lab=r1_a}
C {lab_pin.sym} 180 900 0 0 {name=l138 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 220 930 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {2 fins: data, p stack of two} 160 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 900 0 0 {name=N27 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 870 0 0 {name=l141 sig_type=std_logic lab=r1_x}
C {lab_pin.sym} 440 900 0 0 {name=l142 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 480 930 0 0 {name=l143 sig_type=std_logic lab=r1_a}
C {lab_pin.sym} 480 900 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 420 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 900 0 0 {name=N28 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 870 0 0 {name=l145 sig_type=std_logic lab=r1_x}
C {lab_pin.sym} 700 900 0 0 {name=l146 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 740 930 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 900 0 0 {name=l148 sig_type=std_logic lab=vss}
T {1 fin: data} 680 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 900 0 0 {name=N29 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l149 sig_type=std_logic lab=r1_y}
C {lab_pin.sym} 960 900 0 0 {name=l150 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1000 930 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 900 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 940 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 900 0 0 {name=N30 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 870 0 0 {name=l153 sig_type=std_logic lab=r1_b}
C {lab_pin.sym} 1220 900 0 0 {name=l154 sig_type=std_logic lab=r1_x}
C {lab_pin.sym} 1260 930 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=l156 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1200 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 900 0 0 {name=N31 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 870 0 0 {name=l157 sig_type=std_logic lab=r1_y}
C {lab_pin.sym} 1480 900 0 0 {name=l158 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1520 930 0 0 {name=l159 sig_type=std_logic lab=r1_b}
C {lab_pin.sym} 1520 900 0 0 {name=l160 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 1460 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 900 0 0 {name=N32 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 870 0 0 {name=l161 sig_type=std_logic lab=region[1]}
C {lab_pin.sym} 1740 900 0 0 {name=l162 sig_type=std_logic lab=r1_y}
C {lab_pin.sym} 1780 930 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 1720 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 900 0 0 {name=N33 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 870 0 0 {name=l165 sig_type=std_logic lab=r1_c}
C {lab_pin.sym} 2000 900 0 0 {name=l166 sig_type=std_logic lab=r1_y}
C {lab_pin.sym} 2040 930 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 900 0 0 {name=l168 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1980 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1100 0 0 {name=N34 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1070 0 0 {name=l169 sig_type=std_logic lab=region[1]}
C {lab_pin.sym} 180 1100 0 0 {name=l170 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 220 1130 0 0 {name=l171 sig_type=std_logic lab=r1_c}
C {lab_pin.sym} 220 1100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 160 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1100 0 0 {name=N35 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 1070 0 0 {name=l173 sig_type=std_logic lab=r2_a}
C {lab_pin.sym} 440 1100 0 0 {name=l174 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 480 1130 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {2 fins: data, p stack of two} 420 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1100 0 0 {name=N36 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 1070 0 0 {name=l177 sig_type=std_logic lab=r2_x}
C {lab_pin.sym} 700 1100 0 0 {name=l178 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 740 1130 0 0 {name=l179 sig_type=std_logic lab=r2_a}
C {lab_pin.sym} 740 1100 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 680 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 1100 0 0 {name=N37 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l181 sig_type=std_logic lab=r2_x}
C {lab_pin.sym} 960 1100 0 0 {name=l182 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1000 1130 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1100 0 0 {name=l184 sig_type=std_logic lab=vss}
T {1 fin: data} 940 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1100 0 0 {name=N38 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l185 sig_type=std_logic lab=r2_y}
C {lab_pin.sym} 1220 1100 0 0 {name=l186 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1260 1130 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 1200 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1100 0 0 {name=N39 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l189 sig_type=std_logic lab=r2_b}
C {lab_pin.sym} 1480 1100 0 0 {name=l190 sig_type=std_logic lab=r2_x}
C {lab_pin.sym} 1520 1130 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l192 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1460 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 1100 0 0 {name=N40 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l193 sig_type=std_logic lab=r2_y}
C {lab_pin.sym} 1740 1100 0 0 {name=l194 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1780 1130 0 0 {name=l195 sig_type=std_logic lab=r2_b}
C {lab_pin.sym} 1780 1100 0 0 {name=l196 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 1720 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 1100 0 0 {name=N41 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 1070 0 0 {name=l197 sig_type=std_logic lab=region[2]}
C {lab_pin.sym} 2000 1100 0 0 {name=l198 sig_type=std_logic lab=r2_y}
C {lab_pin.sym} 2040 1130 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 1100 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 1980 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1300 0 0 {name=N42 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1270 0 0 {name=l201 sig_type=std_logic lab=r2_c}
C {lab_pin.sym} 180 1300 0 0 {name=l202 sig_type=std_logic lab=r2_y}
C {lab_pin.sym} 220 1330 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l204 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 160 1345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 1300 0 0 {name=N43 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l205 sig_type=std_logic lab=region[2]}
C {lab_pin.sym} 440 1300 0 0 {name=l206 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 480 1330 0 0 {name=l207 sig_type=std_logic lab=r2_c}
C {lab_pin.sym} 480 1300 0 0 {name=l208 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 420 1345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1300 0 0 {name=N44 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 1270 0 0 {name=l209 sig_type=std_logic lab=r3_a}
C {lab_pin.sym} 700 1300 0 0 {name=l210 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 740 1330 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1300 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {2 fins: data, p stack of two} 680 1345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1300 0 0 {name=N45 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l213 sig_type=std_logic lab=r3_x}
C {lab_pin.sym} 960 1300 0 0 {name=l214 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1000 1330 0 0 {name=l215 sig_type=std_logic lab=r3_a}
C {lab_pin.sym} 1000 1300 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 940 1345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 1300 0 0 {name=N46 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l217 sig_type=std_logic lab=r3_x}
C {lab_pin.sym} 1220 1300 0 0 {name=l218 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1260 1330 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l220 sig_type=std_logic lab=vss}
T {1 fin: data} 1200 1345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 1300 0 0 {name=N47 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 1270 0 0 {name=l221 sig_type=std_logic lab=r3_y}
C {lab_pin.sym} 1480 1300 0 0 {name=l222 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1520 1330 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1300 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 1460 1345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 1300 0 0 {name=N48 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1270 0 0 {name=l225 sig_type=std_logic lab=r3_b}
C {lab_pin.sym} 1740 1300 0 0 {name=l226 sig_type=std_logic lab=r3_x}
C {lab_pin.sym} 1780 1330 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1300 0 0 {name=l228 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1720 1345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 1300 0 0 {name=N49 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 1270 0 0 {name=l229 sig_type=std_logic lab=r3_y}
C {lab_pin.sym} 2000 1300 0 0 {name=l230 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 2040 1330 0 0 {name=l231 sig_type=std_logic lab=r3_b}
C {lab_pin.sym} 2040 1300 0 0 {name=l232 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 1980 1345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1500 0 0 {name=N50 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1470 0 0 {name=l233 sig_type=std_logic lab=region[3]}
C {lab_pin.sym} 180 1500 0 0 {name=l234 sig_type=std_logic lab=r3_y}
C {lab_pin.sym} 220 1530 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 160 1545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 1500 0 0 {name=N51 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 1470 0 0 {name=l237 sig_type=std_logic lab=r3_c}
C {lab_pin.sym} 440 1500 0 0 {name=l238 sig_type=std_logic lab=r3_y}
C {lab_pin.sym} 480 1530 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1500 0 0 {name=l240 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 420 1545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1500 0 0 {name=N52 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1470 0 0 {name=l241 sig_type=std_logic lab=region[3]}
C {lab_pin.sym} 700 1500 0 0 {name=l242 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 740 1530 0 0 {name=l243 sig_type=std_logic lab=r3_c}
C {lab_pin.sym} 740 1500 0 0 {name=l244 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 680 1545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1500 0 0 {name=N53 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l245 sig_type=std_logic lab=r4_a}
C {lab_pin.sym} 960 1500 0 0 {name=l246 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 1000 1530 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1500 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {2 fins: data, p stack of two} 940 1545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1500 0 0 {name=N54 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l249 sig_type=std_logic lab=r4_x}
C {lab_pin.sym} 1220 1500 0 0 {name=l250 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1260 1530 0 0 {name=l251 sig_type=std_logic lab=r4_a}
C {lab_pin.sym} 1260 1500 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 1200 1545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1500 0 0 {name=N55 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 1470 0 0 {name=l253 sig_type=std_logic lab=r4_x}
C {lab_pin.sym} 1480 1500 0 0 {name=l254 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 1520 1530 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l256 sig_type=std_logic lab=vss}
T {1 fin: data} 1460 1545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 1500 0 0 {name=N56 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1470 0 0 {name=l257 sig_type=std_logic lab=r4_y}
C {lab_pin.sym} 1740 1500 0 0 {name=l258 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1780 1530 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 1720 1545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 1500 0 0 {name=N57 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 1470 0 0 {name=l261 sig_type=std_logic lab=r4_b}
C {lab_pin.sym} 2000 1500 0 0 {name=l262 sig_type=std_logic lab=r4_x}
C {lab_pin.sym} 2040 1530 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1500 0 0 {name=l264 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1980 1545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1700 0 0 {name=N58 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1670 0 0 {name=l265 sig_type=std_logic lab=r4_y}
C {lab_pin.sym} 180 1700 0 0 {name=l266 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 220 1730 0 0 {name=l267 sig_type=std_logic lab=r4_b}
C {lab_pin.sym} 220 1700 0 0 {name=l268 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 160 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1700 0 0 {name=N59 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 1670 0 0 {name=l269 sig_type=std_logic lab=region[4]}
C {lab_pin.sym} 440 1700 0 0 {name=l270 sig_type=std_logic lab=r4_y}
C {lab_pin.sym} 480 1730 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1700 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 420 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1700 0 0 {name=N60 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1670 0 0 {name=l273 sig_type=std_logic lab=r4_c}
C {lab_pin.sym} 700 1700 0 0 {name=l274 sig_type=std_logic lab=r4_y}
C {lab_pin.sym} 740 1730 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1700 0 0 {name=l276 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 680 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 1700 0 0 {name=N61 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l277 sig_type=std_logic lab=region[4]}
C {lab_pin.sym} 960 1700 0 0 {name=l278 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 1000 1730 0 0 {name=l279 sig_type=std_logic lab=r4_c}
C {lab_pin.sym} 1000 1700 0 0 {name=l280 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 940 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1700 0 0 {name=N62 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l281 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1220 1700 0 0 {name=l282 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 1730 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1700 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {1 fin: lead flop data} 1200 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1700 0 0 {name=N63 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 1670 0 0 {name=l285 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1480 1700 0 0 {name=l286 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1520 1730 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l288 sig_type=std_logic lab=vss}
T {1 fin: lead flop data} 1460 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 1700 0 0 {name=N64 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 1670 0 0 {name=l289 sig_type=std_logic lab=lf_a}
C {lab_pin.sym} 1740 1700 0 0 {name=l290 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1780 1730 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1700 0 0 {name=l292 sig_type=std_logic lab=vdd}
T {lead: ref already high at the fb edge} 1720 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 1700 0 0 {name=N65 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2040 1670 0 0 {name=l293 sig_type=std_logic lab=lf_x}
C {lab_pin.sym} 2000 1700 0 0 {name=l294 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2040 1730 0 0 {name=l295 sig_type=std_logic lab=lf_a}
C {lab_pin.sym} 2040 1700 0 0 {name=l296 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 1980 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1900 0 0 {name=N66 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1870 0 0 {name=l297 sig_type=std_logic lab=lf_x}
C {lab_pin.sym} 180 1900 0 0 {name=l298 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 220 1930 0 0 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1900 0 0 {name=l300 sig_type=std_logic lab=vss}
T {1 fin: data} 160 1945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1900 0 0 {name=N67 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 1870 0 0 {name=l301 sig_type=std_logic lab=lf_y}
C {lab_pin.sym} 440 1900 0 0 {name=l302 sig_type=std_logic lab=fb}
C {lab_pin.sym} 480 1930 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1900 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 420 1945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1900 0 0 {name=N68 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1870 0 0 {name=l305 sig_type=std_logic lab=lf_b}
C {lab_pin.sym} 700 1900 0 0 {name=l306 sig_type=std_logic lab=lf_x}
C {lab_pin.sym} 740 1930 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1900 0 0 {name=l308 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 680 1945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 1900 0 0 {name=N69 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 1870 0 0 {name=l309 sig_type=std_logic lab=lf_y}
C {lab_pin.sym} 960 1900 0 0 {name=l310 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1000 1930 0 0 {name=l311 sig_type=std_logic lab=lf_b}
C {lab_pin.sym} 1000 1900 0 0 {name=l312 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 940 1945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1900 0 0 {name=N70 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 1870 0 0 {name=l313 sig_type=std_logic lab=lead}
C {lab_pin.sym} 1220 1900 0 0 {name=l314 sig_type=std_logic lab=lf_y}
C {lab_pin.sym} 1260 1930 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1900 0 0 {name=l316 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 1200 1945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1900 0 0 {name=N71 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 1870 0 0 {name=l317 sig_type=std_logic lab=lf_c}
C {lab_pin.sym} 1480 1900 0 0 {name=l318 sig_type=std_logic lab=lf_y}
C {lab_pin.sym} 1520 1930 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1900 0 0 {name=l320 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1460 1945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 1900 0 0 {name=N72 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1870 0 0 {name=l321 sig_type=std_logic lab=lead}
C {lab_pin.sym} 1740 1900 0 0 {name=l322 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 1930 0 0 {name=l323 sig_type=std_logic lab=lf_c}
C {lab_pin.sym} 1780 1900 0 0 {name=l324 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 1720 1945 0 0 0.2 0.2 {}
C {capa.sym} 2020 1900 0 0 {name=C100 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 1870 0 0 {name=l325 sig_type=std_logic lab=or_top}
C {lab_pin.sym} 2020 1930 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 200 2100 0 0 {name=C101 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2070 0 0 {name=l327 sig_type=std_logic lab=first_b}
C {lab_pin.sym} 200 2130 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 460 2100 0 0 {name=C102 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2070 0 0 {name=l329 sig_type=std_logic lab=and_low}
C {lab_pin.sym} 460 2130 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 720 2100 0 0 {name=C103 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2070 0 0 {name=l331 sig_type=std_logic lab=first}
C {lab_pin.sym} 720 2130 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 980 2100 0 0 {name=C104 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2070 0 0 {name=l333 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 980 2130 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2100 0 0 {name=C105 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2070 0 0 {name=l335 sig_type=std_logic lab=nand_low}
C {lab_pin.sym} 1240 2130 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2100 0 0 {name=C106 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2070 0 0 {name=l337 sig_type=std_logic lab=second}
C {lab_pin.sym} 1500 2130 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2100 0 0 {name=C107 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 2070 0 0 {name=l339 sig_type=std_logic lab=sample_ramp}
C {lab_pin.sym} 1760 2130 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 2020 2100 0 0 {name=C108 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 2070 0 0 {name=l341 sig_type=std_logic lab=sample_clock}
C {lab_pin.sym} 2020 2130 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 200 2300 0 0 {name=C109 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2270 0 0 {name=l343 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 200 2330 0 0 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 460 2300 0 0 {name=C110 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2270 0 0 {name=l345 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 460 2330 0 0 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 720 2300 0 0 {name=C111 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2270 0 0 {name=l347 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 720 2330 0 0 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 980 2300 0 0 {name=C112 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2270 0 0 {name=l349 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 980 2330 0 0 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2300 0 0 {name=C113 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2270 0 0 {name=l351 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1240 2330 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2300 0 0 {name=C114 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2270 0 0 {name=l353 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 1500 2330 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2300 0 0 {name=C115 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 2270 0 0 {name=l355 sig_type=std_logic lab=r0_a}
C {lab_pin.sym} 1760 2330 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 2020 2300 0 0 {name=C116 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 2270 0 0 {name=l357 sig_type=std_logic lab=r0_x}
C {lab_pin.sym} 2020 2330 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 200 2500 0 0 {name=C117 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2470 0 0 {name=l359 sig_type=std_logic lab=r0_y}
C {lab_pin.sym} 200 2530 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 460 2500 0 0 {name=C118 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2470 0 0 {name=l361 sig_type=std_logic lab=r0_b}
C {lab_pin.sym} 460 2530 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 720 2500 0 0 {name=C119 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2470 0 0 {name=l363 sig_type=std_logic lab=r0_c}
C {lab_pin.sym} 720 2530 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 980 2500 0 0 {name=C120 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2470 0 0 {name=l365 sig_type=std_logic lab=r1_a}
C {lab_pin.sym} 980 2530 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2500 0 0 {name=C121 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2470 0 0 {name=l367 sig_type=std_logic lab=r1_x}
C {lab_pin.sym} 1240 2530 0 0 {name=l368 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2500 0 0 {name=C122 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2470 0 0 {name=l369 sig_type=std_logic lab=r1_y}
C {lab_pin.sym} 1500 2530 0 0 {name=l370 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2500 0 0 {name=C123 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 2470 0 0 {name=l371 sig_type=std_logic lab=r1_b}
C {lab_pin.sym} 1760 2530 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 2020 2500 0 0 {name=C124 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 2470 0 0 {name=l373 sig_type=std_logic lab=r1_c}
C {lab_pin.sym} 2020 2530 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 200 2700 0 0 {name=C125 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2670 0 0 {name=l375 sig_type=std_logic lab=r2_a}
C {lab_pin.sym} 200 2730 0 0 {name=l376 sig_type=std_logic lab=vss}
C {capa.sym} 460 2700 0 0 {name=C126 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2670 0 0 {name=l377 sig_type=std_logic lab=r2_x}
C {lab_pin.sym} 460 2730 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 720 2700 0 0 {name=C127 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2670 0 0 {name=l379 sig_type=std_logic lab=r2_y}
C {lab_pin.sym} 720 2730 0 0 {name=l380 sig_type=std_logic lab=vss}
C {capa.sym} 980 2700 0 0 {name=C128 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2670 0 0 {name=l381 sig_type=std_logic lab=r2_b}
C {lab_pin.sym} 980 2730 0 0 {name=l382 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2700 0 0 {name=C129 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2670 0 0 {name=l383 sig_type=std_logic lab=r2_c}
C {lab_pin.sym} 1240 2730 0 0 {name=l384 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2700 0 0 {name=C130 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2670 0 0 {name=l385 sig_type=std_logic lab=r3_a}
C {lab_pin.sym} 1500 2730 0 0 {name=l386 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2700 0 0 {name=C131 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 2670 0 0 {name=l387 sig_type=std_logic lab=r3_x}
C {lab_pin.sym} 1760 2730 0 0 {name=l388 sig_type=std_logic lab=vss}
C {capa.sym} 2020 2700 0 0 {name=C132 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 2670 0 0 {name=l389 sig_type=std_logic lab=r3_y}
C {lab_pin.sym} 2020 2730 0 0 {name=l390 sig_type=std_logic lab=vss}
C {capa.sym} 200 2900 0 0 {name=C133 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2870 0 0 {name=l391 sig_type=std_logic lab=r3_b}
C {lab_pin.sym} 200 2930 0 0 {name=l392 sig_type=std_logic lab=vss}
C {capa.sym} 460 2900 0 0 {name=C134 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2870 0 0 {name=l393 sig_type=std_logic lab=r3_c}
C {lab_pin.sym} 460 2930 0 0 {name=l394 sig_type=std_logic lab=vss}
C {capa.sym} 720 2900 0 0 {name=C135 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2870 0 0 {name=l395 sig_type=std_logic lab=r4_a}
C {lab_pin.sym} 720 2930 0 0 {name=l396 sig_type=std_logic lab=vss}
C {capa.sym} 980 2900 0 0 {name=C136 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2870 0 0 {name=l397 sig_type=std_logic lab=r4_x}
C {lab_pin.sym} 980 2930 0 0 {name=l398 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2900 0 0 {name=C137 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2870 0 0 {name=l399 sig_type=std_logic lab=r4_y}
C {lab_pin.sym} 1240 2930 0 0 {name=l400 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2900 0 0 {name=C138 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2870 0 0 {name=l401 sig_type=std_logic lab=r4_b}
C {lab_pin.sym} 1500 2930 0 0 {name=l402 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2900 0 0 {name=C139 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 2870 0 0 {name=l403 sig_type=std_logic lab=r4_c}
C {lab_pin.sym} 1760 2930 0 0 {name=l404 sig_type=std_logic lab=vss}
C {capa.sym} 2020 2900 0 0 {name=C140 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 2870 0 0 {name=l405 sig_type=std_logic lab=lf_a}
C {lab_pin.sym} 2020 2930 0 0 {name=l406 sig_type=std_logic lab=vss}
C {capa.sym} 200 3100 0 0 {name=C141 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 3070 0 0 {name=l407 sig_type=std_logic lab=lf_x}
C {lab_pin.sym} 200 3130 0 0 {name=l408 sig_type=std_logic lab=vss}
C {capa.sym} 460 3100 0 0 {name=C142 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 3070 0 0 {name=l409 sig_type=std_logic lab=lf_y}
C {lab_pin.sym} 460 3130 0 0 {name=l410 sig_type=std_logic lab=vss}
C {capa.sym} 720 3100 0 0 {name=C143 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 3070 0 0 {name=l411 sig_type=std_logic lab=lf_b}
C {lab_pin.sym} 720 3130 0 0 {name=l412 sig_type=std_logic lab=vss}
C {capa.sym} 980 3100 0 0 {name=C144 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 3070 0 0 {name=l413 sig_type=std_logic lab=lf_c}
C {lab_pin.sym} 980 3130 0 0 {name=l414 sig_type=std_logic lab=vss}
C {capa.sym} 1240 3100 0 0 {name=C145 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 3070 0 0 {name=l415 sig_type=std_logic lab=region[0]}
C {lab_pin.sym} 1240 3130 0 0 {name=l416 sig_type=std_logic lab=vss}
C {capa.sym} 1500 3100 0 0 {name=C146 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 3070 0 0 {name=l417 sig_type=std_logic lab=region[1]}
C {lab_pin.sym} 1500 3130 0 0 {name=l418 sig_type=std_logic lab=vss}
C {capa.sym} 1760 3100 0 0 {name=C147 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 3070 0 0 {name=l419 sig_type=std_logic lab=region[2]}
C {lab_pin.sym} 1760 3130 0 0 {name=l420 sig_type=std_logic lab=vss}
C {capa.sym} 2020 3100 0 0 {name=C148 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 3070 0 0 {name=l421 sig_type=std_logic lab=region[3]}
C {lab_pin.sym} 2020 3130 0 0 {name=l422 sig_type=std_logic lab=vss}
C {capa.sym} 200 3300 0 0 {name=C149 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 3270 0 0 {name=l423 sig_type=std_logic lab=region[4]}
C {lab_pin.sym} 200 3330 0 0 {name=l424 sig_type=std_logic lab=vss}
C {capa.sym} 460 3300 0 0 {name=C150 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 3270 0 0 {name=l425 sig_type=std_logic lab=lead}
C {lab_pin.sym} 460 3330 0 0 {name=l426 sig_type=std_logic lab=vss}
