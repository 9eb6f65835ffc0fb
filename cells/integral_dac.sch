v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=unary_n[30:0]}
C {ipin.sym} 40 70 0 0 {name=p2 lab=binary_n[4:0]}
C {ipin.sym} 40 100 0 0 {name=p3 lab=vtail}
C {iopin.sym} 40 130 0 0 {name=p4 lab=ring_top}
C {iopin.sym} 40 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 40 190 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {8 fins: 32 lsb, the same device as the ring tail} 160 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 100 0 0 {name=N2 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=unary_n[0]}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {switch, lvt for a small drop at the ring_top level} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {32 lsb} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=unary_n[1]}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {switch} 940 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 100 0 0 {name=N5 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 100 0 0 {name=N6 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=unary_n[2]}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {switch} 1460 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 260 0 0 {name=N7 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {32 lsb} 160 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 260 0 0 {name=N8 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 230 0 0 {name=l29 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 260 0 0 {name=l30 sig_type=std_logic lab=unary_n[3]}
C {lab_pin.sym} 480 290 0 0 {name=l31 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 480 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {switch} 420 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 260 0 0 {name=N9 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 230 0 0 {name=l33 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 700 260 0 0 {name=l34 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {32 lsb} 680 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 260 0 0 {name=N10 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 230 0 0 {name=l37 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 260 0 0 {name=l38 sig_type=std_logic lab=unary_n[4]}
C {lab_pin.sym} 1000 290 0 0 {name=l39 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1000 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {switch} 940 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 260 0 0 {name=N11 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 230 0 0 {name=l41 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 1220 260 0 0 {name=l42 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 290 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 260 0 0 {name=N12 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 260 0 0 {name=l46 sig_type=std_logic lab=unary_n[5]}
C {lab_pin.sym} 1520 290 0 0 {name=l47 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {switch} 1460 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 420 0 0 {name=N13 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 390 0 0 {name=l49 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 180 420 0 0 {name=l50 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 450 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {32 lsb} 160 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 420 0 0 {name=N14 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 390 0 0 {name=l53 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 420 0 0 {name=l54 sig_type=std_logic lab=unary_n[6]}
C {lab_pin.sym} 480 450 0 0 {name=l55 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 480 420 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {switch} 420 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 420 0 0 {name=N15 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 390 0 0 {name=l57 sig_type=std_logic lab=unit7}
C {lab_pin.sym} 700 420 0 0 {name=l58 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 450 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 420 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {32 lsb} 680 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 420 0 0 {name=N16 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 390 0 0 {name=l61 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 420 0 0 {name=l62 sig_type=std_logic lab=unary_n[7]}
C {lab_pin.sym} 1000 450 0 0 {name=l63 sig_type=std_logic lab=unit7}
C {lab_pin.sym} 1000 420 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {switch} 940 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 420 0 0 {name=N17 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 390 0 0 {name=l65 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1220 420 0 0 {name=l66 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 450 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 420 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 420 0 0 {name=N18 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 390 0 0 {name=l69 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 420 0 0 {name=l70 sig_type=std_logic lab=unary_n[8]}
C {lab_pin.sym} 1520 450 0 0 {name=l71 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1520 420 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {switch} 1460 465 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 580 0 0 {name=N19 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 550 0 0 {name=l73 sig_type=std_logic lab=unit9}
C {lab_pin.sym} 180 580 0 0 {name=l74 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 610 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 580 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {32 lsb} 160 625 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 580 0 0 {name=N20 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 550 0 0 {name=l77 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 580 0 0 {name=l78 sig_type=std_logic lab=unary_n[9]}
C {lab_pin.sym} 480 610 0 0 {name=l79 sig_type=std_logic lab=unit9}
C {lab_pin.sym} 480 580 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {switch} 420 625 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 580 0 0 {name=N21 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 550 0 0 {name=l81 sig_type=std_logic lab=unit10}
C {lab_pin.sym} 700 580 0 0 {name=l82 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 610 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 580 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {32 lsb} 680 625 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 580 0 0 {name=N22 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 550 0 0 {name=l85 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 580 0 0 {name=l86 sig_type=std_logic lab=unary_n[10]}
C {lab_pin.sym} 1000 610 0 0 {name=l87 sig_type=std_logic lab=unit10}
C {lab_pin.sym} 1000 580 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {switch} 940 625 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 580 0 0 {name=N23 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 550 0 0 {name=l89 sig_type=std_logic lab=unit11}
C {lab_pin.sym} 1220 580 0 0 {name=l90 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 610 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 580 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 625 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 580 0 0 {name=N24 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 550 0 0 {name=l93 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 580 0 0 {name=l94 sig_type=std_logic lab=unary_n[11]}
C {lab_pin.sym} 1520 610 0 0 {name=l95 sig_type=std_logic lab=unit11}
C {lab_pin.sym} 1520 580 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {switch} 1460 625 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 740 0 0 {name=N25 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 710 0 0 {name=l97 sig_type=std_logic lab=unit12}
C {lab_pin.sym} 180 740 0 0 {name=l98 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 740 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {32 lsb} 160 785 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 740 0 0 {name=N26 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 710 0 0 {name=l101 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 740 0 0 {name=l102 sig_type=std_logic lab=unary_n[12]}
C {lab_pin.sym} 480 770 0 0 {name=l103 sig_type=std_logic lab=unit12}
C {lab_pin.sym} 480 740 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {switch} 420 785 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 740 0 0 {name=N27 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 710 0 0 {name=l105 sig_type=std_logic lab=unit13}
C {lab_pin.sym} 700 740 0 0 {name=l106 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 740 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {32 lsb} 680 785 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 740 0 0 {name=N28 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 710 0 0 {name=l109 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 740 0 0 {name=l110 sig_type=std_logic lab=unary_n[13]}
C {lab_pin.sym} 1000 770 0 0 {name=l111 sig_type=std_logic lab=unit13}
C {lab_pin.sym} 1000 740 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {switch} 940 785 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 740 0 0 {name=N29 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 710 0 0 {name=l113 sig_type=std_logic lab=unit14}
C {lab_pin.sym} 1220 740 0 0 {name=l114 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 770 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 740 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 785 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 740 0 0 {name=N30 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 710 0 0 {name=l117 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 740 0 0 {name=l118 sig_type=std_logic lab=unary_n[14]}
C {lab_pin.sym} 1520 770 0 0 {name=l119 sig_type=std_logic lab=unit14}
C {lab_pin.sym} 1520 740 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {switch} 1460 785 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 900 0 0 {name=N31 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 870 0 0 {name=l121 sig_type=std_logic lab=unit15}
C {lab_pin.sym} 180 900 0 0 {name=l122 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 930 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {32 lsb} 160 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 900 0 0 {name=N32 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 870 0 0 {name=l125 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 900 0 0 {name=l126 sig_type=std_logic lab=unary_n[15]}
C {lab_pin.sym} 480 930 0 0 {name=l127 sig_type=std_logic lab=unit15}
C {lab_pin.sym} 480 900 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {switch} 420 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 900 0 0 {name=N33 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 870 0 0 {name=l129 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 700 900 0 0 {name=l130 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 930 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {32 lsb} 680 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 900 0 0 {name=N34 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l133 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 900 0 0 {name=l134 sig_type=std_logic lab=unary_n[16]}
C {lab_pin.sym} 1000 930 0 0 {name=l135 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 1000 900 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {switch} 940 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 900 0 0 {name=N35 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 870 0 0 {name=l137 sig_type=std_logic lab=unit17}
C {lab_pin.sym} 1220 900 0 0 {name=l138 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 930 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 900 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 900 0 0 {name=N36 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 870 0 0 {name=l141 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 900 0 0 {name=l142 sig_type=std_logic lab=unary_n[17]}
C {lab_pin.sym} 1520 930 0 0 {name=l143 sig_type=std_logic lab=unit17}
C {lab_pin.sym} 1520 900 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {switch} 1460 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1060 0 0 {name=N37 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 1030 0 0 {name=l145 sig_type=std_logic lab=unit18}
C {lab_pin.sym} 180 1060 0 0 {name=l146 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 1090 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1060 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {32 lsb} 160 1105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1060 0 0 {name=N38 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 1030 0 0 {name=l149 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 1060 0 0 {name=l150 sig_type=std_logic lab=unary_n[18]}
C {lab_pin.sym} 480 1090 0 0 {name=l151 sig_type=std_logic lab=unit18}
C {lab_pin.sym} 480 1060 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {switch} 420 1105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1060 0 0 {name=N39 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 1030 0 0 {name=l153 sig_type=std_logic lab=unit19}
C {lab_pin.sym} 700 1060 0 0 {name=l154 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 1090 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1060 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {32 lsb} 680 1105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1060 0 0 {name=N40 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 1030 0 0 {name=l157 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 1060 0 0 {name=l158 sig_type=std_logic lab=unary_n[19]}
C {lab_pin.sym} 1000 1090 0 0 {name=l159 sig_type=std_logic lab=unit19}
C {lab_pin.sym} 1000 1060 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {switch} 940 1105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1060 0 0 {name=N41 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 1030 0 0 {name=l161 sig_type=std_logic lab=unit20}
C {lab_pin.sym} 1220 1060 0 0 {name=l162 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 1090 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1060 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 1105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 1060 0 0 {name=N42 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 1030 0 0 {name=l165 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 1060 0 0 {name=l166 sig_type=std_logic lab=unary_n[20]}
C {lab_pin.sym} 1520 1090 0 0 {name=l167 sig_type=std_logic lab=unit20}
C {lab_pin.sym} 1520 1060 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {switch} 1460 1105 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1220 0 0 {name=N43 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 1190 0 0 {name=l169 sig_type=std_logic lab=unit21}
C {lab_pin.sym} 180 1220 0 0 {name=l170 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 1250 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1220 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {32 lsb} 160 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1220 0 0 {name=N44 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 1190 0 0 {name=l173 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 1220 0 0 {name=l174 sig_type=std_logic lab=unary_n[21]}
C {lab_pin.sym} 480 1250 0 0 {name=l175 sig_type=std_logic lab=unit21}
C {lab_pin.sym} 480 1220 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {switch} 420 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1220 0 0 {name=N45 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 1190 0 0 {name=l177 sig_type=std_logic lab=unit22}
C {lab_pin.sym} 700 1220 0 0 {name=l178 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 1250 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1220 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {32 lsb} 680 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1220 0 0 {name=N46 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 1190 0 0 {name=l181 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 1220 0 0 {name=l182 sig_type=std_logic lab=unary_n[22]}
C {lab_pin.sym} 1000 1250 0 0 {name=l183 sig_type=std_logic lab=unit22}
C {lab_pin.sym} 1000 1220 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {switch} 940 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1220 0 0 {name=N47 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 1190 0 0 {name=l185 sig_type=std_logic lab=unit23}
C {lab_pin.sym} 1220 1220 0 0 {name=l186 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 1250 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1220 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 1220 0 0 {name=N48 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 1190 0 0 {name=l189 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 1220 0 0 {name=l190 sig_type=std_logic lab=unary_n[23]}
C {lab_pin.sym} 1520 1250 0 0 {name=l191 sig_type=std_logic lab=unit23}
C {lab_pin.sym} 1520 1220 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {switch} 1460 1265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1380 0 0 {name=N49 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 1350 0 0 {name=l193 sig_type=std_logic lab=unit24}
C {lab_pin.sym} 180 1380 0 0 {name=l194 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 1410 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1380 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {32 lsb} 160 1425 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1380 0 0 {name=N50 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 1350 0 0 {name=l197 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 1380 0 0 {name=l198 sig_type=std_logic lab=unary_n[24]}
C {lab_pin.sym} 480 1410 0 0 {name=l199 sig_type=std_logic lab=unit24}
C {lab_pin.sym} 480 1380 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {switch} 420 1425 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1380 0 0 {name=N51 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 1350 0 0 {name=l201 sig_type=std_logic lab=unit25}
C {lab_pin.sym} 700 1380 0 0 {name=l202 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 1410 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1380 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {32 lsb} 680 1425 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1380 0 0 {name=N52 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 1350 0 0 {name=l205 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 1380 0 0 {name=l206 sig_type=std_logic lab=unary_n[25]}
C {lab_pin.sym} 1000 1410 0 0 {name=l207 sig_type=std_logic lab=unit25}
C {lab_pin.sym} 1000 1380 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {switch} 940 1425 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1380 0 0 {name=N53 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 1350 0 0 {name=l209 sig_type=std_logic lab=unit26}
C {lab_pin.sym} 1220 1380 0 0 {name=l210 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 1410 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1380 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 1425 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 1380 0 0 {name=N54 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 1350 0 0 {name=l213 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 1380 0 0 {name=l214 sig_type=std_logic lab=unary_n[26]}
C {lab_pin.sym} 1520 1410 0 0 {name=l215 sig_type=std_logic lab=unit26}
C {lab_pin.sym} 1520 1380 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {switch} 1460 1425 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1540 0 0 {name=N55 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 1510 0 0 {name=l217 sig_type=std_logic lab=unit27}
C {lab_pin.sym} 180 1540 0 0 {name=l218 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 1570 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1540 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {32 lsb} 160 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1540 0 0 {name=N56 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 1510 0 0 {name=l221 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 1540 0 0 {name=l222 sig_type=std_logic lab=unary_n[27]}
C {lab_pin.sym} 480 1570 0 0 {name=l223 sig_type=std_logic lab=unit27}
C {lab_pin.sym} 480 1540 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {switch} 420 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1540 0 0 {name=N57 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 1510 0 0 {name=l225 sig_type=std_logic lab=unit28}
C {lab_pin.sym} 700 1540 0 0 {name=l226 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 1570 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1540 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {32 lsb} 680 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1540 0 0 {name=N58 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 1510 0 0 {name=l229 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 960 1540 0 0 {name=l230 sig_type=std_logic lab=unary_n[28]}
C {lab_pin.sym} 1000 1570 0 0 {name=l231 sig_type=std_logic lab=unit28}
C {lab_pin.sym} 1000 1540 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {switch} 940 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1540 0 0 {name=N59 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1260 1510 0 0 {name=l233 sig_type=std_logic lab=unit29}
C {lab_pin.sym} 1220 1540 0 0 {name=l234 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1260 1570 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1540 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {32 lsb} 1200 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 1540 0 0 {name=N60 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 1510 0 0 {name=l237 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1480 1540 0 0 {name=l238 sig_type=std_logic lab=unary_n[29]}
C {lab_pin.sym} 1520 1570 0 0 {name=l239 sig_type=std_logic lab=unit29}
C {lab_pin.sym} 1520 1540 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {switch} 1460 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1700 0 0 {name=N61 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 220 1670 0 0 {name=l241 sig_type=std_logic lab=unit30}
C {lab_pin.sym} 180 1700 0 0 {name=l242 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 1730 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1700 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {32 lsb} 160 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1700 0 0 {name=N62 model=pmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 480 1670 0 0 {name=l245 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 440 1700 0 0 {name=l246 sig_type=std_logic lab=unary_n[30]}
C {lab_pin.sym} 480 1730 0 0 {name=l247 sig_type=std_logic lab=unit30}
C {lab_pin.sym} 480 1700 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {switch} 420 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1700 0 0 {name=N63 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 740 1670 0 0 {name=l249 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 700 1700 0 0 {name=l250 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 740 1730 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1700 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {32 lsb always on: with the sinks below gives the binary part} 680 1745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 1700 0 0 {name=N64 model=pmos_rvt l=40n nfin=4 m=1}
C {lab_pin.sym} 1000 1670 0 0 {name=l253 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 960 1700 0 0 {name=l254 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1000 1730 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1700 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {4 fins: 16 lsb into the sink mirror} 940 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 1700 0 0 {name=N65 model=nmos_rvt l=160n nfin=17 m=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l257 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1220 1700 0 0 {name=l258 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1260 1730 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1700 0 0 {name=l260 sig_type=std_logic lab=vss}
T {17 fins at 160n: gate near 0.5 V so that the reference fin sees the drop of a unary unit, one fin more for one lsb a sink fin} 1200 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1700 0 0 {name=N66 model=nmos_rvt l=160n nfin=1 m=1}
C {lab_pin.sym} 1520 1670 0 0 {name=l261 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 1480 1700 0 0 {name=l262 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1520 1730 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1700 0 0 {name=l264 sig_type=std_logic lab=vss}
T {1 lsb, taken from ring_top while binary_n[0] is high} 1460 1745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1860 0 0 {name=N67 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1830 0 0 {name=l265 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 180 1860 0 0 {name=l266 sig_type=std_logic lab=binary_n[0]}
C {lab_pin.sym} 220 1890 0 0 {name=l267 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 220 1860 0 0 {name=l268 sig_type=std_logic lab=vss}
T {switch} 160 1905 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 1860 0 0 {name=N68 model=nmos_rvt l=160n nfin=2 m=1}
C {lab_pin.sym} 480 1830 0 0 {name=l269 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 440 1860 0 0 {name=l270 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 480 1890 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1860 0 0 {name=l272 sig_type=std_logic lab=vss}
T {2 lsb, taken from ring_top while binary_n[1] is high} 420 1905 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1860 0 0 {name=N69 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1830 0 0 {name=l273 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 700 1860 0 0 {name=l274 sig_type=std_logic lab=binary_n[1]}
C {lab_pin.sym} 740 1890 0 0 {name=l275 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 740 1860 0 0 {name=l276 sig_type=std_logic lab=vss}
T {switch} 680 1905 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 1860 0 0 {name=N70 model=nmos_rvt l=160n nfin=4 m=1}
C {lab_pin.sym} 1000 1830 0 0 {name=l277 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 960 1860 0 0 {name=l278 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1000 1890 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1860 0 0 {name=l280 sig_type=std_logic lab=vss}
T {4 lsb, taken from ring_top while binary_n[2] is high} 940 1905 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 1860 0 0 {name=N71 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 1830 0 0 {name=l281 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1220 1860 0 0 {name=l282 sig_type=std_logic lab=binary_n[2]}
C {lab_pin.sym} 1260 1890 0 0 {name=l283 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 1260 1860 0 0 {name=l284 sig_type=std_logic lab=vss}
T {switch} 1200 1905 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1860 0 0 {name=N72 model=nmos_rvt l=160n nfin=8 m=1}
C {lab_pin.sym} 1520 1830 0 0 {name=l285 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 1480 1860 0 0 {name=l286 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1520 1890 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1860 0 0 {name=l288 sig_type=std_logic lab=vss}
T {8 lsb, taken from ring_top while binary_n[3] is high} 1460 1905 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 2020 0 0 {name=N73 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 220 1990 0 0 {name=l289 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 180 2020 0 0 {name=l290 sig_type=std_logic lab=binary_n[3]}
C {lab_pin.sym} 220 2050 0 0 {name=l291 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 220 2020 0 0 {name=l292 sig_type=std_logic lab=vss}
T {switch} 160 2065 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 2020 0 0 {name=N74 model=nmos_rvt l=160n nfin=16 m=1}
C {lab_pin.sym} 480 1990 0 0 {name=l293 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 440 2020 0 0 {name=l294 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 480 2050 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2020 0 0 {name=l296 sig_type=std_logic lab=vss}
T {16 lsb, taken from ring_top while binary_n[4] is high} 420 2065 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 2020 0 0 {name=N75 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 740 1990 0 0 {name=l297 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 700 2020 0 0 {name=l298 sig_type=std_logic lab=binary_n[4]}
C {lab_pin.sym} 740 2050 0 0 {name=l299 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 740 2020 0 0 {name=l300 sig_type=std_logic lab=vss}
T {switch} 680 2065 0 0 0.2 0.2 {}
C {capa.sym} 980 2020 0 0 {name=C1 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 1990 0 0 {name=l301 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 980 2050 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2020 0 0 {name=C2 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 1990 0 0 {name=l303 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1240 2050 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2020 0 0 {name=C3 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1990 0 0 {name=l305 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1500 2050 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 200 2180 0 0 {name=C4 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2150 0 0 {name=l307 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 200 2210 0 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 460 2180 0 0 {name=C5 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2150 0 0 {name=l309 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 460 2210 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 720 2180 0 0 {name=C6 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2150 0 0 {name=l311 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 720 2210 0 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 980 2180 0 0 {name=C7 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2150 0 0 {name=l313 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 980 2210 0 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2180 0 0 {name=C8 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2150 0 0 {name=l315 sig_type=std_logic lab=unit7}
C {lab_pin.sym} 1240 2210 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2180 0 0 {name=C9 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2150 0 0 {name=l317 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1500 2210 0 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 200 2340 0 0 {name=C10 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2310 0 0 {name=l319 sig_type=std_logic lab=unit9}
C {lab_pin.sym} 200 2370 0 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 460 2340 0 0 {name=C11 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2310 0 0 {name=l321 sig_type=std_logic lab=unit10}
C {lab_pin.sym} 460 2370 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 720 2340 0 0 {name=C12 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2310 0 0 {name=l323 sig_type=std_logic lab=unit11}
C {lab_pin.sym} 720 2370 0 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 980 2340 0 0 {name=C13 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2310 0 0 {name=l325 sig_type=std_logic lab=unit12}
C {lab_pin.sym} 980 2370 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2340 0 0 {name=C14 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2310 0 0 {name=l327 sig_type=std_logic lab=unit13}
C {lab_pin.sym} 1240 2370 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2340 0 0 {name=C15 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2310 0 0 {name=l329 sig_type=std_logic lab=unit14}
C {lab_pin.sym} 1500 2370 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 200 2500 0 0 {name=C16 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2470 0 0 {name=l331 sig_type=std_logic lab=unit15}
C {lab_pin.sym} 200 2530 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 460 2500 0 0 {name=C17 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2470 0 0 {name=l333 sig_type=std_logic lab=unit16}
C {lab_pin.sym} 460 2530 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 720 2500 0 0 {name=C18 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2470 0 0 {name=l335 sig_type=std_logic lab=unit17}
C {lab_pin.sym} 720 2530 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 980 2500 0 0 {name=C19 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2470 0 0 {name=l337 sig_type=std_logic lab=unit18}
C {lab_pin.sym} 980 2530 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2500 0 0 {name=C20 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2470 0 0 {name=l339 sig_type=std_logic lab=unit19}
C {lab_pin.sym} 1240 2530 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2500 0 0 {name=C21 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2470 0 0 {name=l341 sig_type=std_logic lab=unit20}
C {lab_pin.sym} 1500 2530 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 200 2660 0 0 {name=C22 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2630 0 0 {name=l343 sig_type=std_logic lab=unit21}
C {lab_pin.sym} 200 2690 0 0 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 460 2660 0 0 {name=C23 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2630 0 0 {name=l345 sig_type=std_logic lab=unit22}
C {lab_pin.sym} 460 2690 0 0 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 720 2660 0 0 {name=C24 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2630 0 0 {name=l347 sig_type=std_logic lab=unit23}
C {lab_pin.sym} 720 2690 0 0 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 980 2660 0 0 {name=C25 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2630 0 0 {name=l349 sig_type=std_logic lab=unit24}
C {lab_pin.sym} 980 2690 0 0 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2660 0 0 {name=C26 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2630 0 0 {name=l351 sig_type=std_logic lab=unit25}
C {lab_pin.sym} 1240 2690 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2660 0 0 {name=C27 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2630 0 0 {name=l353 sig_type=std_logic lab=unit26}
C {lab_pin.sym} 1500 2690 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 200 2820 0 0 {name=C28 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2790 0 0 {name=l355 sig_type=std_logic lab=unit27}
C {lab_pin.sym} 200 2850 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 460 2820 0 0 {name=C29 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2790 0 0 {name=l357 sig_type=std_logic lab=unit28}
C {lab_pin.sym} 460 2850 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 720 2820 0 0 {name=C30 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2790 0 0 {name=l359 sig_type=std_logic lab=unit29}
C {lab_pin.sym} 720 2850 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 980 2820 0 0 {name=C31 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2790 0 0 {name=l361 sig_type=std_logic lab=unit30}
C {lab_pin.sym} 980 2850 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 1240 2820 0 0 {name=C32 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 2790 0 0 {name=l363 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1240 2850 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2820 0 0 {name=C33 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2790 0 0 {name=l365 sig_type=std_logic lab=sink0}
C {lab_pin.sym} 1500 2850 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 200 2980 0 0 {name=C34 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2950 0 0 {name=l367 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 200 3010 0 0 {name=l368 sig_type=std_logic lab=vss}
C {capa.sym} 460 2980 0 0 {name=C35 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 2950 0 0 {name=l369 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 460 3010 0 0 {name=l370 sig_type=std_logic lab=vss}
C {capa.sym} 720 2980 0 0 {name=C36 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 2950 0 0 {name=l371 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 720 3010 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 980 2980 0 0 {name=C37 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 2950 0 0 {name=l373 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 980 3010 0 0 {name=l374 sig_type=std_logic lab=vss}
