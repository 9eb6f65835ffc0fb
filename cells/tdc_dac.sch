v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=trim[6:0]}
C {ipin.sym} 40 70 0 0 {name=p2 lab=ibias}
C {opin.sym} 40 100 0 0 {name=p3 lab=bias_tdc}
C {opin.sym} 40 130 0 0 {name=p4 lab=vtail}
C {ipin.sym} 40 160 0 0 {name=p5 lab=fast}
C {iopin.sym} 40 190 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 220 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt l=160n nfin=2 m=28}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {28 lsb: one lsb is a 28th of the bias current} 160 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 100 0 0 {name=N2 model=pmos_rvt l=160n nfin=2 m=60}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=base_sw}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {fixed 60 lsb: trim spans 60 to 187, about 3.1 to 1} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt l=20n nfin=2 m=60}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=base_sw}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {always on: same drop as a trim switch} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_rvt l=160n nfin=2 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 lsb} 940 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 100 0 0 {name=N5 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {off when trim[0] is high} 1200 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 100 0 0 {name=N6 model=pmos_rvt l=160n nfin=2 m=2}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2 lsb} 1460 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 100 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 m=2}
C {lab_pin.sym} 1780 70 0 0 {name=l25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1740 100 0 0 {name=l26 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1780 130 0 0 {name=l27 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1780 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {off when trim[1] is high} 1720 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 100 0 0 {name=N8 model=pmos_rvt l=160n nfin=2 m=4}
C {lab_pin.sym} 2040 70 0 0 {name=l29 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2000 100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 130 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {4 lsb} 1980 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 300 0 0 {name=N9 model=pmos_rvt l=20n nfin=2 m=4}
C {lab_pin.sym} 220 270 0 0 {name=l33 sig_type=std_logic lab=sum}
C {lab_pin.sym} 180 300 0 0 {name=l34 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 220 330 0 0 {name=l35 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 220 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {off when trim[2] is high} 160 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 300 0 0 {name=N10 model=pmos_rvt l=160n nfin=2 m=8}
C {lab_pin.sym} 480 270 0 0 {name=l37 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 440 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {8 lsb} 420 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 300 0 0 {name=N11 model=pmos_rvt l=20n nfin=2 m=8}
C {lab_pin.sym} 740 270 0 0 {name=l41 sig_type=std_logic lab=sum}
C {lab_pin.sym} 700 300 0 0 {name=l42 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 740 330 0 0 {name=l43 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 740 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {off when trim[3] is high} 680 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 300 0 0 {name=N12 model=pmos_rvt l=160n nfin=2 m=16}
C {lab_pin.sym} 1000 270 0 0 {name=l45 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 960 300 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {16 lsb} 940 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 300 0 0 {name=N13 model=pmos_rvt l=20n nfin=2 m=16}
C {lab_pin.sym} 1260 270 0 0 {name=l49 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1220 300 0 0 {name=l50 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1260 330 0 0 {name=l51 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1260 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {off when trim[4] is high} 1200 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 300 0 0 {name=N14 model=pmos_rvt l=160n nfin=2 m=32}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {32 lsb} 1460 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 300 0 0 {name=N15 model=pmos_rvt l=20n nfin=2 m=32}
C {lab_pin.sym} 1780 270 0 0 {name=l57 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1740 300 0 0 {name=l58 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 1780 330 0 0 {name=l59 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 1780 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {off when trim[5] is high} 1720 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 300 0 0 {name=N16 model=pmos_rvt l=160n nfin=2 m=64}
C {lab_pin.sym} 2040 270 0 0 {name=l61 sig_type=std_logic lab=bit6}
C {lab_pin.sym} 2000 300 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2040 330 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {64 lsb} 1980 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 500 0 0 {name=N17 model=pmos_rvt l=20n nfin=2 m=64}
C {lab_pin.sym} 220 470 0 0 {name=l65 sig_type=std_logic lab=sum}
C {lab_pin.sym} 180 500 0 0 {name=l66 sig_type=std_logic lab=trim[6]}
C {lab_pin.sym} 220 530 0 0 {name=l67 sig_type=std_logic lab=bit6}
C {lab_pin.sym} 220 500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {off when trim[6] is high} 160 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 500 0 0 {name=N18 model=nmos_rvt l=160n nfin=2 m=16}
C {lab_pin.sym} 480 470 0 0 {name=l69 sig_type=std_logic lab=sum}
C {lab_pin.sym} 440 500 0 0 {name=l70 sig_type=std_logic lab=sum}
C {lab_pin.sym} 480 530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {sum of the trimmed branches, long for matching} 420 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 500 0 0 {name=N19 model=nmos_rvt l=160n nfin=2 m=32}
C {lab_pin.sym} 740 470 0 0 {name=l73 sig_type=std_logic lab=bias_tdc}
C {lab_pin.sym} 700 500 0 0 {name=l74 sig_type=std_logic lab=sum}
C {lab_pin.sym} 740 530 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l76 sig_type=std_logic lab=vss}
T {twice the sum to the delay unit diode} 680 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 500 0 0 {name=N20 model=pmos_rvt l=160n nfin=4 m=8}
C {lab_pin.sym} 1000 470 0 0 {name=l77 sig_type=std_logic lab=bias_tdc}
C {lab_pin.sym} 960 500 0 0 {name=l78 sig_type=std_logic lab=bias_tdc}
C {lab_pin.sym} 1000 530 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 500 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {a quarter of a delay unit source} 940 545 0 0 0.2 0.2 {}
C {capa.sym} 1240 500 0 0 {name=C1 m=1 value="'2p*cscale'"}
C {lab_pin.sym} 1240 470 0 0 {name=l81 sig_type=std_logic lab=bias_tdc}
C {lab_pin.sym} 1240 530 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {holds bias_tdc while the units switch} 1200 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 500 0 0 {name=N21 model=nmos_rvt l=160n nfin=2 m=64}
C {lab_pin.sym} 1520 470 0 0 {name=l83 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1480 500 0 0 {name=l84 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1520 530 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l86 sig_type=std_logic lab=vss}
T {four times the sum to the unit diode, for its gm while the bypass is closed} 1460 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 500 0 0 {name=N22 model=pmos_rvt l=40n nfin=16 m=1}
C {lab_pin.sym} 1780 470 0 0 {name=l87 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1740 500 0 0 {name=l88 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1780 530 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {four agreed unit diodes: 4 I_unit} 1720 545 0 0 0.2 0.2 {}
C {res.sym} 2020 500 0 0 {name=R1 m=1 value="'100k*rscale'"}
C {lab_pin.sym} 2020 470 0 0 {name=l91 sig_type=std_logic lab=unit}
C {lab_pin.sym} 2020 530 0 0 {name=l92 sig_type=std_logic lab=vtail}
T {vtail low-pass: 41 nV/rtHz, against 287 at 5 MOhm. The resistor noise bounds it at 100k, so the capacitor sets the corner} 1980 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 700 0 0 {name=N23 model=pmos_sram l=20n nfin=16 m=72000}
C {lab_pin.sym} 220 670 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l94 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 730 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l122 sig_type=std_logic lab=vss}
T {filter capacitor, 22 to 26 pF. The p device is held off with its gate at vtail, so only its overlap and fringe capacitance remain, and they hardly move with bias, corner or temperature. An n gate capacitor fell to 3.3 pF at ss and -40 C, and a p capacitor to vdd leaks 30 to 70 times more for the same capacitance. The sram threshold leaks half as much as rvt into the resistor. 1.15M fins keep the corner below 85 kHz at ss with rscale 0.85} 160 745 0 0 0.2 0.2 {}
C {capa.sym} 460 700 0 0 {name=C100 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 670 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 730 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} 720 700 0 0 {name=C101 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 670 0 0 {name=l97 sig_type=std_logic lab=base_sw}
C {lab_pin.sym} 720 730 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 980 700 0 0 {name=C102 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 670 0 0 {name=l99 sig_type=std_logic lab=sum}
C {lab_pin.sym} 980 730 0 0 {name=l100 sig_type=std_logic lab=vss}
C {capa.sym} 1240 700 0 0 {name=C103 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 670 0 0 {name=l101 sig_type=std_logic lab=bias_tdc}
C {lab_pin.sym} 1240 730 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 1500 700 0 0 {name=C104 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 670 0 0 {name=l103 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1500 730 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 1760 700 0 0 {name=C105 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 670 0 0 {name=l105 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1760 730 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 2020 700 0 0 {name=C106 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 670 0 0 {name=l107 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 2020 730 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 200 900 0 0 {name=C107 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 870 0 0 {name=l109 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 200 930 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 460 900 0 0 {name=C108 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 870 0 0 {name=l111 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 460 930 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 720 900 0 0 {name=C109 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 870 0 0 {name=l113 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 720 930 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 980 900 0 0 {name=C110 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 870 0 0 {name=l115 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 980 930 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1240 900 0 0 {name=C111 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 870 0 0 {name=l117 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 1240 930 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1500 900 0 0 {name=C112 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 870 0 0 {name=l119 sig_type=std_logic lab=bit6}
C {lab_pin.sym} 1500 930 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/nfet.sym} 1760 900 0 0 {name=N24 model=nmos_lvt l=20n nfin=2 m=32}
C {lab_pin.sym} 1780 870 0 0 {name=l123 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1740 900 0 0 {name=l124 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1780 930 0 0 {name=l125 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1780 900 0 0 {name=l126 sig_type=std_logic lab=vss}
T {bypass of the filter resistor while fast is high} 1720 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 900 0 0 {name=N25 model=pmos_lvt l=20n nfin=2 m=32}
C {lab_pin.sym} 2040 870 0 0 {name=l127 sig_type=std_logic lab=unit}
C {lab_pin.sym} 2000 900 0 0 {name=l128 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 2040 930 0 0 {name=l129 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 2040 900 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {p half: its charge cancels the n half's at turn-off} 1980 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1100 0 0 {name=N26 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 1070 0 0 {name=l131 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 180 1100 0 0 {name=l132 sig_type=std_logic lab=fast}
C {lab_pin.sym} 220 1130 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 460 1100 0 0 {name=N27 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 1070 0 0 {name=l135 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 440 1100 0 0 {name=l136 sig_type=std_logic lab=fast}
C {lab_pin.sym} 480 1130 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {capa.sym} 720 1100 0 0 {name=C113 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 1070 0 0 {name=l139 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 720 1130 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 980 1100 0 0 {name=C114 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 1070 0 0 {name=l141 sig_type=std_logic lab=fast}
C {lab_pin.sym} 980 1130 0 0 {name=l142 sig_type=std_logic lab=vss}
