v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=clk}
C {ipin.sym} 40 80 0 0 {name=p2 lab=p[2:0]}
C {opin.sym} 40 120 0 0 {name=p3 lab=fb}
C {iopin.sym} 40 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 200 0 0 {name=p5 lab=vss}
C {capa.sym} 200 1600 0 0 {name=C1 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1570 0 0 {name=lc0a sig_type=std_logic lab=modulus_second}
C {lab_pin.sym} 200 1630 0 0 {name=lc0b sig_type=std_logic lab=vss}
C {capa.sym} 360 1600 0 0 {name=C2 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 360 1570 0 0 {name=lc1a sig_type=std_logic lab=program_n0}
C {lab_pin.sym} 360 1630 0 0 {name=lc1b sig_type=std_logic lab=vss}
C {capa.sym} 520 1600 0 0 {name=C3 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 520 1570 0 0 {name=lc2a sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 520 1630 0 0 {name=lc2b sig_type=std_logic lab=vss}
C {capa.sym} 680 1600 0 0 {name=C4 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 680 1570 0 0 {name=lc3a sig_type=std_logic lab=clock_second}
C {lab_pin.sym} 680 1630 0 0 {name=lc3b sig_type=std_logic lab=vss}
C {capa.sym} 840 1600 0 0 {name=C5 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 840 1570 0 0 {name=lc4a sig_type=std_logic lab=modulus_third}
C {lab_pin.sym} 840 1630 0 0 {name=lc4b sig_type=std_logic lab=vss}
C {capa.sym} 1000 1600 0 0 {name=C6 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1570 0 0 {name=lc5a sig_type=std_logic lab=program_n1}
C {lab_pin.sym} 1000 1630 0 0 {name=lc5b sig_type=std_logic lab=vss}
C {capa.sym} 1160 1600 0 0 {name=C7 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1160 1570 0 0 {name=lc6a sig_type=std_logic lab=clock_third}
C {lab_pin.sym} 1160 1630 0 0 {name=lc6b sig_type=std_logic lab=vss}
C {capa.sym} 1320 1600 0 0 {name=C8 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1320 1570 0 0 {name=lc7a sig_type=std_logic lab=program_n2}
C {lab_pin.sym} 1320 1630 0 0 {name=lc7b sig_type=std_logic lab=vss}
C {capa.sym} 1480 1600 0 0 {name=C9 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1480 1570 0 0 {name=lc8a sig_type=std_logic lab=clock_unused}
C {lab_pin.sym} 1480 1630 0 0 {name=lc8b sig_type=std_logic lab=vss}
C {capa.sym} 1640 1600 0 0 {name=C10 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1640 1570 0 0 {name=lc9a sig_type=std_logic lab=program_first0}
C {lab_pin.sym} 1640 1630 0 0 {name=lc9b sig_type=std_logic lab=vss}
C {capa.sym} 1800 1600 0 0 {name=C11 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1800 1570 0 0 {name=lc10a sig_type=std_logic lab=program_pull0}
C {lab_pin.sym} 1800 1630 0 0 {name=lc10b sig_type=std_logic lab=vss}
C {capa.sym} 1960 1600 0 0 {name=C12 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1960 1570 0 0 {name=lc11a sig_type=std_logic lab=program_second0}
C {lab_pin.sym} 1960 1630 0 0 {name=lc11b sig_type=std_logic lab=vss}
C {capa.sym} 200 1760 0 0 {name=C13 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1730 0 0 {name=lc12a sig_type=std_logic lab=program_evaluate0}
C {lab_pin.sym} 200 1790 0 0 {name=lc12b sig_type=std_logic lab=vss}
C {capa.sym} 360 1760 0 0 {name=C14 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 360 1730 0 0 {name=lc13a sig_type=std_logic lab=program_hold0}
C {lab_pin.sym} 360 1790 0 0 {name=lc13b sig_type=std_logic lab=vss}
C {capa.sym} 520 1760 0 0 {name=C15 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 520 1730 0 0 {name=lc14a sig_type=std_logic lab=program_first1}
C {lab_pin.sym} 520 1790 0 0 {name=lc14b sig_type=std_logic lab=vss}
C {capa.sym} 680 1760 0 0 {name=C16 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 680 1730 0 0 {name=lc15a sig_type=std_logic lab=program_pull1}
C {lab_pin.sym} 680 1790 0 0 {name=lc15b sig_type=std_logic lab=vss}
C {capa.sym} 840 1760 0 0 {name=C17 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 840 1730 0 0 {name=lc16a sig_type=std_logic lab=program_second1}
C {lab_pin.sym} 840 1790 0 0 {name=lc16b sig_type=std_logic lab=vss}
C {capa.sym} 1000 1760 0 0 {name=C18 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1730 0 0 {name=lc17a sig_type=std_logic lab=program_evaluate1}
C {lab_pin.sym} 1000 1790 0 0 {name=lc17b sig_type=std_logic lab=vss}
C {capa.sym} 1160 1760 0 0 {name=C19 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1160 1730 0 0 {name=lc18a sig_type=std_logic lab=program_hold1}
C {lab_pin.sym} 1160 1790 0 0 {name=lc18b sig_type=std_logic lab=vss}
C {capa.sym} 1320 1760 0 0 {name=C20 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1320 1730 0 0 {name=lc19a sig_type=std_logic lab=program_first2}
C {lab_pin.sym} 1320 1790 0 0 {name=lc19b sig_type=std_logic lab=vss}
C {capa.sym} 1480 1760 0 0 {name=C21 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1480 1730 0 0 {name=lc20a sig_type=std_logic lab=program_pull2}
C {lab_pin.sym} 1480 1790 0 0 {name=lc20b sig_type=std_logic lab=vss}
C {capa.sym} 1640 1760 0 0 {name=C22 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1640 1730 0 0 {name=lc21a sig_type=std_logic lab=program_second2}
C {lab_pin.sym} 1640 1790 0 0 {name=lc21b sig_type=std_logic lab=vss}
C {capa.sym} 1800 1760 0 0 {name=C23 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1800 1730 0 0 {name=lc22a sig_type=std_logic lab=program_evaluate2}
C {lab_pin.sym} 1800 1790 0 0 {name=lc22b sig_type=std_logic lab=vss}
C {capa.sym} 1960 1760 0 0 {name=C24 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1960 1730 0 0 {name=lc23a sig_type=std_logic lab=program_hold2}
C {lab_pin.sym} 1960 1790 0 0 {name=lc23b sig_type=std_logic lab=vss}
C {capa.sym} 200 1920 0 0 {name=C25 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1890 0 0 {name=lc24a sig_type=std_logic lab=feedback_b}
C {lab_pin.sym} 200 1950 0 0 {name=lc24b sig_type=std_logic lab=vss}
C {capa.sym} 360 1920 0 0 {name=C26 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 360 1890 0 0 {name=lc25a sig_type=std_logic lab=fb}
C {lab_pin.sym} 360 1950 0 0 {name=lc25b sig_type=std_logic lab=vss}
C {div23.sym} 200 200 0 0 {name=x1}
C {lab_pin.sym} 140 170 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 190 0 0 {name=l2 sig_type=std_logic lab=modulus_second}
C {lab_pin.sym} 140 210 0 0 {name=l3 sig_type=std_logic lab=program_n0}
C {lab_pin.sym} 260 170 0 0 {name=l4 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 260 190 0 0 {name=l5 sig_type=std_logic lab=clock_second}
C {lab_pin.sym} 260 210 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {div23.sym} 620 200 0 0 {name=x2}
C {lab_pin.sym} 560 170 0 0 {name=l8 sig_type=std_logic lab=clock_second}
C {lab_pin.sym} 560 190 0 0 {name=l9 sig_type=std_logic lab=modulus_third}
C {lab_pin.sym} 560 210 0 0 {name=l10 sig_type=std_logic lab=program_n1}
C {lab_pin.sym} 680 170 0 0 {name=l11 sig_type=std_logic lab=modulus_second}
C {lab_pin.sym} 680 190 0 0 {name=l12 sig_type=std_logic lab=clock_third}
C {lab_pin.sym} 680 210 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {div23.sym} 1040 200 0 0 {name=x3}
C {lab_pin.sym} 980 170 0 0 {name=l15 sig_type=std_logic lab=clock_third}
C {lab_pin.sym} 980 190 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 210 0 0 {name=l17 sig_type=std_logic lab=program_n2}
C {lab_pin.sym} 1100 170 0 0 {name=l18 sig_type=std_logic lab=modulus_third}
C {lab_pin.sym} 1100 190 0 0 {name=l19 sig_type=std_logic lab=clock_unused}
C {lab_pin.sym} 1100 210 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 230 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 1460 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 170 0 0 {name=l22 sig_type=std_logic lab=program_first0}
C {lab_pin.sym} 1440 200 0 0 {name=l23 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1480 230 0 0 {name=l24 sig_type=std_logic lab=program_pull0}
C {lab_pin.sym} 1480 200 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1550 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1880 200 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l26 sig_type=std_logic lab=program_pull0}
C {lab_pin.sym} 1860 200 0 0 {name=l27 sig_type=std_logic lab=p[0]}
C {lab_pin.sym} 1900 230 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1970 160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2320 170 0 0 {name=l30 sig_type=std_logic lab=program_first0}
C {lab_pin.sym} 2280 200 0 0 {name=l31 sig_type=std_logic lab=p[0]}
C {lab_pin.sym} 2320 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 2390 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 400 0 0 {name=N4 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l34 sig_type=std_logic lab=program_second0}
C {lab_pin.sym} 180 400 0 0 {name=l35 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 220 430 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 290 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 620 400 0 0 {name=N5 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l38 sig_type=std_logic lab=program_second0}
C {lab_pin.sym} 600 400 0 0 {name=l39 sig_type=std_logic lab=program_first0}
C {lab_pin.sym} 640 430 0 0 {name=l40 sig_type=std_logic lab=program_evaluate0}
C {lab_pin.sym} 640 400 0 0 {name=l41 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 710 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 400 0 0 {name=N6 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 370 0 0 {name=l42 sig_type=std_logic lab=program_evaluate0}
C {lab_pin.sym} 1020 400 0 0 {name=l43 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1060 430 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l45 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1130 360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 400 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 370 0 0 {name=l46 sig_type=std_logic lab=program_n0}
C {lab_pin.sym} 1440 400 0 0 {name=l47 sig_type=std_logic lab=program_second0}
C {lab_pin.sym} 1480 430 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1550 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 400 0 0 {name=N8 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1900 370 0 0 {name=l50 sig_type=std_logic lab=program_n0}
C {lab_pin.sym} 1860 400 0 0 {name=l51 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1900 430 0 0 {name=l52 sig_type=std_logic lab=program_hold0}
C {lab_pin.sym} 1900 400 0 0 {name=l53 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1970 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 400 0 0 {name=N9 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2320 370 0 0 {name=l54 sig_type=std_logic lab=program_hold0}
C {lab_pin.sym} 2280 400 0 0 {name=l55 sig_type=std_logic lab=program_second0}
C {lab_pin.sym} 2320 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l57 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 2390 360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 600 0 0 {name=N10 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l58 sig_type=std_logic lab=program_first1}
C {lab_pin.sym} 180 600 0 0 {name=l59 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 220 630 0 0 {name=l60 sig_type=std_logic lab=program_pull1}
C {lab_pin.sym} 220 600 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 290 560 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 600 0 0 {name=N11 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 570 0 0 {name=l62 sig_type=std_logic lab=program_pull1}
C {lab_pin.sym} 600 600 0 0 {name=l63 sig_type=std_logic lab=p[1]}
C {lab_pin.sym} 640 630 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 600 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 710 560 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 600 0 0 {name=N12 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 570 0 0 {name=l66 sig_type=std_logic lab=program_first1}
C {lab_pin.sym} 1020 600 0 0 {name=l67 sig_type=std_logic lab=p[1]}
C {lab_pin.sym} 1060 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l69 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1130 560 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 600 0 0 {name=N13 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 570 0 0 {name=l70 sig_type=std_logic lab=program_second1}
C {lab_pin.sym} 1440 600 0 0 {name=l71 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1480 630 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1550 560 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 600 0 0 {name=N14 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1900 570 0 0 {name=l74 sig_type=std_logic lab=program_second1}
C {lab_pin.sym} 1860 600 0 0 {name=l75 sig_type=std_logic lab=program_first1}
C {lab_pin.sym} 1900 630 0 0 {name=l76 sig_type=std_logic lab=program_evaluate1}
C {lab_pin.sym} 1900 600 0 0 {name=l77 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1970 560 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 600 0 0 {name=N15 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2320 570 0 0 {name=l78 sig_type=std_logic lab=program_evaluate1}
C {lab_pin.sym} 2280 600 0 0 {name=l79 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 2320 630 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l81 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 2390 560 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 800 0 0 {name=N16 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 770 0 0 {name=l82 sig_type=std_logic lab=program_n1}
C {lab_pin.sym} 180 800 0 0 {name=l83 sig_type=std_logic lab=program_second1}
C {lab_pin.sym} 220 830 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 290 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 620 800 0 0 {name=N17 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l86 sig_type=std_logic lab=program_n1}
C {lab_pin.sym} 600 800 0 0 {name=l87 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 640 830 0 0 {name=l88 sig_type=std_logic lab=program_hold1}
C {lab_pin.sym} 640 800 0 0 {name=l89 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 710 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 800 0 0 {name=N18 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l90 sig_type=std_logic lab=program_hold1}
C {lab_pin.sym} 1020 800 0 0 {name=l91 sig_type=std_logic lab=program_second1}
C {lab_pin.sym} 1060 830 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l93 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1130 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 800 0 0 {name=N19 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 770 0 0 {name=l94 sig_type=std_logic lab=program_first2}
C {lab_pin.sym} 1440 800 0 0 {name=l95 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1480 830 0 0 {name=l96 sig_type=std_logic lab=program_pull2}
C {lab_pin.sym} 1480 800 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1550 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1880 800 0 0 {name=N20 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1900 770 0 0 {name=l98 sig_type=std_logic lab=program_pull2}
C {lab_pin.sym} 1860 800 0 0 {name=l99 sig_type=std_logic lab=p[2]}
C {lab_pin.sym} 1900 830 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 800 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1970 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 800 0 0 {name=N21 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2320 770 0 0 {name=l102 sig_type=std_logic lab=program_first2}
C {lab_pin.sym} 2280 800 0 0 {name=l103 sig_type=std_logic lab=p[2]}
C {lab_pin.sym} 2320 830 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l105 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 2390 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 1000 0 0 {name=N22 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 970 0 0 {name=l106 sig_type=std_logic lab=program_second2}
C {lab_pin.sym} 180 1000 0 0 {name=l107 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 220 1030 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 290 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 620 1000 0 0 {name=N23 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 970 0 0 {name=l110 sig_type=std_logic lab=program_second2}
C {lab_pin.sym} 600 1000 0 0 {name=l111 sig_type=std_logic lab=program_first2}
C {lab_pin.sym} 640 1030 0 0 {name=l112 sig_type=std_logic lab=program_evaluate2}
C {lab_pin.sym} 640 1000 0 0 {name=l113 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 710 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 1000 0 0 {name=N24 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 970 0 0 {name=l114 sig_type=std_logic lab=program_evaluate2}
C {lab_pin.sym} 1020 1000 0 0 {name=l115 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1060 1030 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l117 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1130 960 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 1000 0 0 {name=N25 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 970 0 0 {name=l118 sig_type=std_logic lab=program_n2}
C {lab_pin.sym} 1440 1000 0 0 {name=l119 sig_type=std_logic lab=program_second2}
C {lab_pin.sym} 1480 1030 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {2 fins: program retiming, clocked once a period} 1550 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 1000 0 0 {name=N26 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1900 970 0 0 {name=l122 sig_type=std_logic lab=program_n2}
C {lab_pin.sym} 1860 1000 0 0 {name=l123 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 1900 1030 0 0 {name=l124 sig_type=std_logic lab=program_hold2}
C {lab_pin.sym} 1900 1000 0 0 {name=l125 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 1970 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 1000 0 0 {name=N27 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2320 970 0 0 {name=l126 sig_type=std_logic lab=program_hold2}
C {lab_pin.sym} 2280 1000 0 0 {name=l127 sig_type=std_logic lab=program_second2}
C {lab_pin.sym} 2320 1030 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1000 0 0 {name=l129 sig_type=std_logic lab=vss}
T {2 fins: program retiming, clocked once a period} 2390 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1200 0 0 {name=N28 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 1170 0 0 {name=l130 sig_type=std_logic lab=feedback_b}
C {lab_pin.sym} 180 1200 0 0 {name=l131 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 220 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l133 sig_type=std_logic lab=vss}
T {2 fins: first fb buffer stage} 290 1160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 1200 0 0 {name=N29 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l134 sig_type=std_logic lab=feedback_b}
C {lab_pin.sym} 600 1200 0 0 {name=l135 sig_type=std_logic lab=modulus_first}
C {lab_pin.sym} 640 1230 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1200 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {2 fins: first fb buffer stage} 710 1160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 1200 0 0 {name=N30 model=nmos_rvt l=20n nfin=2 m=3}
C {lab_pin.sym} 1060 1170 0 0 {name=l138 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 1200 0 0 {name=l139 sig_type=std_logic lab=feedback_b}
C {lab_pin.sym} 1060 1230 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l141 sig_type=std_logic lab=vss}
T {6 fins: drives pfd, tdc and logic} 1130 1160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 1200 0 0 {name=N31 model=pmos_rvt l=20n nfin=2 m=3}
C {lab_pin.sym} 1480 1170 0 0 {name=l142 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1440 1200 0 0 {name=l143 sig_type=std_logic lab=feedback_b}
C {lab_pin.sym} 1480 1230 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {6 fins: drives pfd, tdc and logic} 1550 1160 0 0 0.2 0.2 {}
