v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=ref}
C {opin.sym} 40 70 0 0 {name=p2 lab=even}
C {opin.sym} 40 100 0 0 {name=p3 lab=odd}
C {ipin.sym} 40 130 0 0 {name=p4 lab=a}
C {ipin.sym} 40 160 0 0 {name=p5 lab=b}
C {opin.sym} 40 190 0 0 {name=p6 lab=early}
C {iopin.sym} 40 220 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 250 0 0 {name=p8 lab=vss}
C {devices/pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=t_a}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {divide by two on the rising reference edge} 160 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 100 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=t_x}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=t_a}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: clock, p stack of two} 420 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 100 0 0 {name=N3 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=t_x}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 fin: data} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=t_y}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: precharges y, light clock load} 940 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=t_b}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=t_x}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1200 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=t_y}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=t_b}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 1460 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 100 0 0 {name=N7 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l25 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1740 100 0 0 {name=l26 sig_type=std_logic lab=t_y}
C {lab_pin.sym} 1780 130 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: drives one logic input} 1720 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 100 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 70 0 0 {name=l29 sig_type=std_logic lab=t_c}
C {lab_pin.sym} 2000 100 0 0 {name=l30 sig_type=std_logic lab=t_y}
C {lab_pin.sym} 2040 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: n stack of two} 1980 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 300 0 0 {name=N9 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 270 0 0 {name=l33 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 180 300 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 330 0 0 {name=l35 sig_type=std_logic lab=t_c}
C {lab_pin.sym} 220 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1 fin: clock next to the output} 160 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 300 0 0 {name=N10 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l37 sig_type=std_logic lab=h_a}
C {lab_pin.sym} 440 300 0 0 {name=l38 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 480 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {toggle state held over the next rising edge} 420 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 300 0 0 {name=N11 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 270 0 0 {name=l41 sig_type=std_logic lab=h_x}
C {lab_pin.sym} 700 300 0 0 {name=l42 sig_type=std_logic lab=ref}
C {lab_pin.sym} 740 330 0 0 {name=l43 sig_type=std_logic lab=h_a}
C {lab_pin.sym} 740 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 680 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 300 0 0 {name=N12 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l45 sig_type=std_logic lab=h_x}
C {lab_pin.sym} 960 300 0 0 {name=l46 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1000 330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 fins: sets x quickly, which sets the setup time} 940 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 300 0 0 {name=N13 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 270 0 0 {name=l49 sig_type=std_logic lab=h_y}
C {lab_pin.sym} 1220 300 0 0 {name=l50 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: clears y while the clock is high} 1200 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 300 0 0 {name=N14 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=h_b}
C {lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=h_x}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 1460 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 300 0 0 {name=N15 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 270 0 0 {name=l57 sig_type=std_logic lab=h_y}
C {lab_pin.sym} 1740 300 0 0 {name=l58 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1780 330 0 0 {name=l59 sig_type=std_logic lab=h_b}
C {lab_pin.sym} 1780 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 1720 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 300 0 0 {name=N16 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2040 270 0 0 {name=l61 sig_type=std_logic lab=phase}
C {lab_pin.sym} 2000 300 0 0 {name=l62 sig_type=std_logic lab=h_y}
C {lab_pin.sym} 2040 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1 fin: drives one logic input} 1980 345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 500 0 0 {name=N17 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 470 0 0 {name=l65 sig_type=std_logic lab=h_c}
C {lab_pin.sym} 180 500 0 0 {name=l66 sig_type=std_logic lab=h_y}
C {lab_pin.sym} 220 530 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 160 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 500 0 0 {name=N18 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 470 0 0 {name=l69 sig_type=std_logic lab=phase}
C {lab_pin.sym} 440 500 0 0 {name=l70 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 530 0 0 {name=l71 sig_type=std_logic lab=h_c}
C {lab_pin.sym} 480 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {2 fins: clock next to the output against charge sharing} 420 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 500 0 0 {name=N19 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 470 0 0 {name=l73 sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 700 500 0 0 {name=l74 sig_type=std_logic lab=ref}
C {lab_pin.sym} 740 530 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {nor: replica runs from its edge to the falling edge after the next} 680 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 500 0 0 {name=N20 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l77 sig_type=std_logic lab=even_b}
C {lab_pin.sym} 960 500 0 0 {name=l78 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1000 530 0 0 {name=l79 sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 1000 500 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 940 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 500 0 0 {name=N21 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 470 0 0 {name=l81 sig_type=std_logic lab=even_b}
C {lab_pin.sym} 1220 500 0 0 {name=l82 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 530 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: starts the replica on ref} 1200 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 500 0 0 {name=N22 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 470 0 0 {name=l85 sig_type=std_logic lab=even_b}
C {lab_pin.sym} 1480 500 0 0 {name=l86 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 1520 530 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l88 sig_type=std_logic lab=vss}
T {1 fin: holds the replica over the next edge} 1460 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 500 0 0 {name=N23 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 470 0 0 {name=l89 sig_type=std_logic lab=even}
C {lab_pin.sym} 1740 500 0 0 {name=l90 sig_type=std_logic lab=even_b}
C {lab_pin.sym} 1780 530 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {2 fins: one unit input} 1720 545 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 500 0 0 {name=N24 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2040 470 0 0 {name=l93 sig_type=std_logic lab=even}
C {lab_pin.sym} 2000 500 0 0 {name=l94 sig_type=std_logic lab=even_b}
C {lab_pin.sym} 2040 530 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 500 0 0 {name=l96 sig_type=std_logic lab=vss}
T {2 fins: one unit input} 1980 545 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 700 0 0 {name=N25 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 670 0 0 {name=l97 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 180 700 0 0 {name=l98 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 730 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {1 fin: odd gate input} 160 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 700 0 0 {name=N26 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 480 670 0 0 {name=l101 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 440 700 0 0 {name=l102 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 730 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 700 0 0 {name=l104 sig_type=std_logic lab=vss}
T {1 fin: odd gate input} 420 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 700 0 0 {name=N27 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 670 0 0 {name=l105 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 700 700 0 0 {name=l106 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 740 730 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 700 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {nor: unloaded unit starts on the next edge} 680 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 700 0 0 {name=N28 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 670 0 0 {name=l109 sig_type=std_logic lab=odd}
C {lab_pin.sym} 960 700 0 0 {name=l110 sig_type=std_logic lab=phase}
C {lab_pin.sym} 1000 730 0 0 {name=l111 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1000 700 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 940 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 700 0 0 {name=N29 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1260 670 0 0 {name=l113 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1220 700 0 0 {name=l114 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1260 730 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l116 sig_type=std_logic lab=vss}
T {1 fin: ends odd with ref} 1200 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 700 0 0 {name=N30 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 670 0 0 {name=l117 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1480 700 0 0 {name=l118 sig_type=std_logic lab=phase}
C {lab_pin.sym} 1520 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l120 sig_type=std_logic lab=vss}
T {1 fin: blocks odd on even edges} 1460 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 700 0 0 {name=N31 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 670 0 0 {name=l121 sig_type=std_logic lab=a_done}
C {lab_pin.sym} 1740 700 0 0 {name=l122 sig_type=std_logic lab=a}
C {lab_pin.sym} 1780 730 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {2 fins: replica request, same as the unloaded one} 1720 745 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 700 0 0 {name=N32 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2040 670 0 0 {name=l125 sig_type=std_logic lab=a_done}
C {lab_pin.sym} 2000 700 0 0 {name=l126 sig_type=std_logic lab=a}
C {lab_pin.sym} 2040 730 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 700 0 0 {name=l128 sig_type=std_logic lab=vss}
T {2 fins: replica request, same as the unloaded one} 1980 745 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 900 0 0 {name=N33 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 870 0 0 {name=l129 sig_type=std_logic lab=b_done}
C {lab_pin.sym} 180 900 0 0 {name=l130 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 930 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {2 fins: unloaded request} 160 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 900 0 0 {name=N34 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 870 0 0 {name=l133 sig_type=std_logic lab=b_done}
C {lab_pin.sym} 440 900 0 0 {name=l134 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 930 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l136 sig_type=std_logic lab=vss}
T {2 fins: unloaded request} 420 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 900 0 0 {name=N35 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 870 0 0 {name=l137 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 700 900 0 0 {name=l138 sig_type=std_logic lab=a_done}
C {lab_pin.sym} 740 930 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {cross-coupled nand: whichever request rises first wins} 680 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 900 0 0 {name=N36 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l141 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 960 900 0 0 {name=l142 sig_type=std_logic lab=b_first_b}
C {lab_pin.sym} 1000 930 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 900 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {2 fins: cross-coupled feedback} 940 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 900 0 0 {name=N37 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 870 0 0 {name=l145 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 1220 900 0 0 {name=l146 sig_type=std_logic lab=a_done}
C {lab_pin.sym} 1260 930 0 0 {name=l147 sig_type=std_logic lab=a_stack}
C {lab_pin.sym} 1260 900 0 0 {name=l148 sig_type=std_logic lab=vss}
T {2 fins: request on top, as in the other nand} 1200 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 900 0 0 {name=N38 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1520 870 0 0 {name=l149 sig_type=std_logic lab=a_stack}
C {lab_pin.sym} 1480 900 0 0 {name=l150 sig_type=std_logic lab=b_first_b}
C {lab_pin.sym} 1520 930 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l152 sig_type=std_logic lab=vss}
T {2 fins: feedback at the bottom} 1460 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 900 0 0 {name=N39 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 870 0 0 {name=l153 sig_type=std_logic lab=b_first_b}
C {lab_pin.sym} 1740 900 0 0 {name=l154 sig_type=std_logic lab=b_done}
C {lab_pin.sym} 1780 930 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {mirror image of the first nand} 1720 945 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 900 0 0 {name=N40 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2040 870 0 0 {name=l157 sig_type=std_logic lab=b_first_b}
C {lab_pin.sym} 2000 900 0 0 {name=l158 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 2040 930 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 900 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {2 fins: cross-coupled feedback} 1980 945 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1100 0 0 {name=N41 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 1070 0 0 {name=l161 sig_type=std_logic lab=b_first_b}
C {lab_pin.sym} 180 1100 0 0 {name=l162 sig_type=std_logic lab=b_done}
C {lab_pin.sym} 220 1130 0 0 {name=l163 sig_type=std_logic lab=b_stack}
C {lab_pin.sym} 220 1100 0 0 {name=l164 sig_type=std_logic lab=vss}
T {2 fins: request on top} 160 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 1100 0 0 {name=N42 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 1070 0 0 {name=l165 sig_type=std_logic lab=b_stack}
C {lab_pin.sym} 440 1100 0 0 {name=l166 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 480 1130 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=l168 sig_type=std_logic lab=vss}
T {2 fins: feedback at the bottom} 420 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1100 0 0 {name=N43 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 740 1070 0 0 {name=l169 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 700 1100 0 0 {name=l170 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 740 1130 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {capture when odd falls, before the units reset} 680 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 1100 0 0 {name=N44 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=l173 sig_type=std_logic lab=d_x}
C {lab_pin.sym} 960 1100 0 0 {name=l174 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1000 1130 0 0 {name=l175 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1000 1100 0 0 {name=l176 sig_type=std_logic lab=vss}
T {1 fin: clock, light clock load} 940 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 1100 0 0 {name=N45 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l177 sig_type=std_logic lab=d_x}
C {lab_pin.sym} 1220 1100 0 0 {name=l178 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 1260 1130 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {2 fins: sets x quickly, which sets the setup time} 1200 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 1100 0 0 {name=N46 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l181 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1520 1130 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l184 sig_type=std_logic lab=vss}
T {1 fin: clears y while the clock is high} 1460 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 1100 0 0 {name=N47 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 1070 0 0 {name=l185 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 1740 1100 0 0 {name=l186 sig_type=std_logic lab=d_x}
C {lab_pin.sym} 1780 1130 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 1720 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2020 1100 0 0 {name=N48 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2040 1070 0 0 {name=l189 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 2000 1100 0 0 {name=l190 sig_type=std_logic lab=odd}
C {lab_pin.sym} 2040 1130 0 0 {name=l191 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 2040 1100 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 1980 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1300 0 0 {name=N49 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 1270 0 0 {name=l193 sig_type=std_logic lab=early}
C {lab_pin.sym} 180 1300 0 0 {name=l194 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 220 1330 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l196 sig_type=std_logic lab=vss}
T {1 fin: drives one logic input} 160 1345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 1300 0 0 {name=N50 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l197 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 440 1300 0 0 {name=l198 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 480 1330 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {2 fins: p stack of two} 420 1345 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1300 0 0 {name=N51 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 740 1270 0 0 {name=l201 sig_type=std_logic lab=early}
C {lab_pin.sym} 700 1300 0 0 {name=l202 sig_type=std_logic lab=odd}
C {lab_pin.sym} 740 1330 0 0 {name=l203 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 740 1300 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {2 fins: clock next to the output against charge sharing} 680 1345 0 0 0.2 0.2 {}
C {capa.sym} 980 1300 0 0 {name=C100 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 1270 0 0 {name=l205 sig_type=std_logic lab=t_a}
C {lab_pin.sym} 980 1330 0 0 {name=l206 sig_type=std_logic lab=vss}
C {capa.sym} 1240 1300 0 0 {name=C101 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 1270 0 0 {name=l207 sig_type=std_logic lab=t_x}
C {lab_pin.sym} 1240 1330 0 0 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1300 0 0 {name=C102 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1270 0 0 {name=l209 sig_type=std_logic lab=t_y}
C {lab_pin.sym} 1500 1330 0 0 {name=l210 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1300 0 0 {name=C103 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 1270 0 0 {name=l211 sig_type=std_logic lab=t_b}
C {lab_pin.sym} 1760 1330 0 0 {name=l212 sig_type=std_logic lab=vss}
C {capa.sym} 2020 1300 0 0 {name=C104 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 1270 0 0 {name=l213 sig_type=std_logic lab=t_c}
C {lab_pin.sym} 2020 1330 0 0 {name=l214 sig_type=std_logic lab=vss}
C {capa.sym} 200 1500 0 0 {name=C105 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1470 0 0 {name=l215 sig_type=std_logic lab=h_a}
C {lab_pin.sym} 200 1530 0 0 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} 460 1500 0 0 {name=C106 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 1470 0 0 {name=l217 sig_type=std_logic lab=h_x}
C {lab_pin.sym} 460 1530 0 0 {name=l218 sig_type=std_logic lab=vss}
C {capa.sym} 720 1500 0 0 {name=C107 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 1470 0 0 {name=l219 sig_type=std_logic lab=h_y}
C {lab_pin.sym} 720 1530 0 0 {name=l220 sig_type=std_logic lab=vss}
C {capa.sym} 980 1500 0 0 {name=C108 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 1470 0 0 {name=l221 sig_type=std_logic lab=h_b}
C {lab_pin.sym} 980 1530 0 0 {name=l222 sig_type=std_logic lab=vss}
C {capa.sym} 1240 1500 0 0 {name=C109 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 1470 0 0 {name=l223 sig_type=std_logic lab=h_c}
C {lab_pin.sym} 1240 1530 0 0 {name=l224 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1500 0 0 {name=C110 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1470 0 0 {name=l225 sig_type=std_logic lab=d_a}
C {lab_pin.sym} 1500 1530 0 0 {name=l226 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1500 0 0 {name=C111 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 1470 0 0 {name=l227 sig_type=std_logic lab=d_x}
C {lab_pin.sym} 1760 1530 0 0 {name=l228 sig_type=std_logic lab=vss}
C {capa.sym} 2020 1500 0 0 {name=C112 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 1470 0 0 {name=l229 sig_type=std_logic lab=d_y}
C {lab_pin.sym} 2020 1530 0 0 {name=l230 sig_type=std_logic lab=vss}
C {capa.sym} 200 1700 0 0 {name=C113 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1670 0 0 {name=l231 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 200 1730 0 0 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 460 1700 0 0 {name=C114 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 1670 0 0 {name=l233 sig_type=std_logic lab=d_c}
C {lab_pin.sym} 460 1730 0 0 {name=l234 sig_type=std_logic lab=vss}
C {capa.sym} 720 1700 0 0 {name=C115 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 1670 0 0 {name=l235 sig_type=std_logic lab=toggle}
C {lab_pin.sym} 720 1730 0 0 {name=l236 sig_type=std_logic lab=vss}
C {capa.sym} 980 1700 0 0 {name=C116 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 1670 0 0 {name=l237 sig_type=std_logic lab=phase}
C {lab_pin.sym} 980 1730 0 0 {name=l238 sig_type=std_logic lab=vss}
C {capa.sym} 1240 1700 0 0 {name=C117 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 1670 0 0 {name=l239 sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 1240 1730 0 0 {name=l240 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1700 0 0 {name=C118 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1670 0 0 {name=l241 sig_type=std_logic lab=even_b}
C {lab_pin.sym} 1500 1730 0 0 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1700 0 0 {name=C119 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 1670 0 0 {name=l243 sig_type=std_logic lab=even}
C {lab_pin.sym} 1760 1730 0 0 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 2020 1700 0 0 {name=C120 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 1670 0 0 {name=l245 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 2020 1730 0 0 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 200 1900 0 0 {name=C121 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1870 0 0 {name=l247 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 200 1930 0 0 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 460 1900 0 0 {name=C122 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 1870 0 0 {name=l249 sig_type=std_logic lab=odd}
C {lab_pin.sym} 460 1930 0 0 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 720 1900 0 0 {name=C123 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 1870 0 0 {name=l251 sig_type=std_logic lab=early}
C {lab_pin.sym} 720 1930 0 0 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 980 1900 0 0 {name=C124 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 1870 0 0 {name=l253 sig_type=std_logic lab=a_done}
C {lab_pin.sym} 980 1930 0 0 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1240 1900 0 0 {name=C125 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 1870 0 0 {name=l255 sig_type=std_logic lab=b_done}
C {lab_pin.sym} 1240 1930 0 0 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1900 0 0 {name=C126 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1870 0 0 {name=l257 sig_type=std_logic lab=a_first_b}
C {lab_pin.sym} 1500 1930 0 0 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1900 0 0 {name=C127 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 1870 0 0 {name=l259 sig_type=std_logic lab=b_first_b}
C {lab_pin.sym} 1760 1930 0 0 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 2020 1900 0 0 {name=C128 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 1870 0 0 {name=l261 sig_type=std_logic lab=a_stack}
C {lab_pin.sym} 2020 1930 0 0 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 200 2100 0 0 {name=C129 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 2070 0 0 {name=l263 sig_type=std_logic lab=b_stack}
C {lab_pin.sym} 200 2130 0 0 {name=l264 sig_type=std_logic lab=vss}
