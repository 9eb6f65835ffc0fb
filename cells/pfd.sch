v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=ref}
C {ipin.sym} 40 80 0 0 {name=p2 lab=fb}
C {ipin.sym} 40 120 0 0 {name=p3 lab=gate}
C {opin.sym} 40 160 0 0 {name=p4 lab=up}
C {opin.sym} 40 200 0 0 {name=p5 lab=upb}
C {opin.sym} 40 240 0 0 {name=p6 lab=dn}
C {opin.sym} 40 280 0 0 {name=p7 lab=dnb}
C {iopin.sym} 40 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 360 0 0 {name=p9 lab=vss}
C {capa.sym} 200 1800 0 0 {name=C1 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1770 0 0 {name=lc0a sig_type=std_logic lab=up_enable_stack}
C {lab_pin.sym} 200 1830 0 0 {name=lc0b sig_type=std_logic lab=vss}
C {capa.sym} 360 1800 0 0 {name=C2 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 360 1770 0 0 {name=lc1a sig_type=std_logic lab=reset}
C {lab_pin.sym} 360 1830 0 0 {name=lc1b sig_type=std_logic lab=vss}
C {capa.sym} 520 1800 0 0 {name=C3 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 520 1770 0 0 {name=lc2a sig_type=std_logic lab=up_enable}
C {lab_pin.sym} 520 1830 0 0 {name=lc2b sig_type=std_logic lab=vss}
C {capa.sym} 680 1800 0 0 {name=C4 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 680 1770 0 0 {name=lc3a sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 680 1830 0 0 {name=lc3b sig_type=std_logic lab=vss}
C {capa.sym} 840 1800 0 0 {name=C5 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 840 1770 0 0 {name=lc4a sig_type=std_logic lab=up_pulse_b_stack}
C {lab_pin.sym} 840 1830 0 0 {name=lc4b sig_type=std_logic lab=vss}
C {capa.sym} 1000 1800 0 0 {name=C6 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1770 0 0 {name=lc5a sig_type=std_logic lab=down_enable_stack}
C {lab_pin.sym} 1000 1830 0 0 {name=lc5b sig_type=std_logic lab=vss}
C {capa.sym} 1160 1800 0 0 {name=C7 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1160 1770 0 0 {name=lc6a sig_type=std_logic lab=down_enable}
C {lab_pin.sym} 1160 1830 0 0 {name=lc6b sig_type=std_logic lab=vss}
C {capa.sym} 1320 1800 0 0 {name=C8 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1320 1770 0 0 {name=lc7a sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 1320 1830 0 0 {name=lc7b sig_type=std_logic lab=vss}
C {capa.sym} 1480 1800 0 0 {name=C9 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1480 1770 0 0 {name=lc8a sig_type=std_logic lab=down_pulse_b_stack}
C {lab_pin.sym} 1480 1830 0 0 {name=lc8b sig_type=std_logic lab=vss}
C {capa.sym} 1640 1800 0 0 {name=C10 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1640 1770 0 0 {name=lc9a sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 1640 1830 0 0 {name=lc9b sig_type=std_logic lab=vss}
C {capa.sym} 1800 1800 0 0 {name=C11 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1800 1770 0 0 {name=lc10a sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 1800 1830 0 0 {name=lc10b sig_type=std_logic lab=vss}
C {capa.sym} 1960 1800 0 0 {name=C12 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1960 1770 0 0 {name=lc11a sig_type=std_logic lab=reset_pull}
C {lab_pin.sym} 1960 1830 0 0 {name=lc11b sig_type=std_logic lab=vss}
C {capa.sym} 200 1960 0 0 {name=C13 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1930 0 0 {name=lc12a sig_type=std_logic lab=reset_middle}
C {lab_pin.sym} 200 1990 0 0 {name=lc12b sig_type=std_logic lab=vss}
C {capa.sym} 360 1960 0 0 {name=C14 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 360 1930 0 0 {name=lc13a sig_type=std_logic lab=up_first}
C {lab_pin.sym} 360 1990 0 0 {name=lc13b sig_type=std_logic lab=vss}
C {capa.sym} 520 1960 0 0 {name=C15 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 520 1930 0 0 {name=lc14a sig_type=std_logic lab=upb}
C {lab_pin.sym} 520 1990 0 0 {name=lc14b sig_type=std_logic lab=vss}
C {capa.sym} 680 1960 0 0 {name=C16 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 680 1930 0 0 {name=lc15a sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 680 1990 0 0 {name=lc15b sig_type=std_logic lab=vss}
C {capa.sym} 840 1960 0 0 {name=C17 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 840 1930 0 0 {name=lc16a sig_type=std_logic lab=up}
C {lab_pin.sym} 840 1990 0 0 {name=lc16b sig_type=std_logic lab=vss}
C {capa.sym} 1000 1960 0 0 {name=C18 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1930 0 0 {name=lc17a sig_type=std_logic lab=dn_first}
C {lab_pin.sym} 1000 1990 0 0 {name=lc17b sig_type=std_logic lab=vss}
C {capa.sym} 1160 1960 0 0 {name=C19 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1160 1930 0 0 {name=lc18a sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1160 1990 0 0 {name=lc18b sig_type=std_logic lab=vss}
C {capa.sym} 1320 1960 0 0 {name=C20 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1320 1930 0 0 {name=lc19a sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 1320 1990 0 0 {name=lc19b sig_type=std_logic lab=vss}
C {capa.sym} 1480 1960 0 0 {name=C21 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1480 1930 0 0 {name=lc20a sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 1990 0 0 {name=lc20b sig_type=std_logic lab=vss}
C {devices/pfet.sym} 200 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=up_enable_stack}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: reset side of the precharge} 290 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 200 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=up_enable}
C {lab_pin.sym} 600 200 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 640 230 0 0 {name=l7 sig_type=std_logic lab=up_enable_stack}
C {lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: precharges the enable while the clock is low} 710 160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=up_enable}
C {lab_pin.sym} 1020 200 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: reset discharges the enable} 1130 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 200 0 0 {name=N4 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 1440 200 0 0 {name=l14 sig_type=std_logic lab=up_enable}
C {lab_pin.sym} 1480 230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {4 fins: restore ends the pulse into the output stages} 1550 160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 200 0 0 {name=N5 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l17 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 1860 200 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1900 230 0 0 {name=l19 sig_type=std_logic lab=up_pulse_b_stack}
C {lab_pin.sym} 1900 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 fins: sharp start of the pulse into the output stages} 1970 160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 200 0 0 {name=N6 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2320 170 0 0 {name=l21 sig_type=std_logic lab=up_pulse_b_stack}
C {lab_pin.sym} 2280 200 0 0 {name=l22 sig_type=std_logic lab=up_enable}
C {lab_pin.sym} 2320 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 fins: armed only after a reset} 2390 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 400 0 0 {name=N7 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=down_enable_stack}
C {lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: reset side of the precharge} 290 360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 400 0 0 {name=N8 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l29 sig_type=std_logic lab=down_enable}
C {lab_pin.sym} 600 400 0 0 {name=l30 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 430 0 0 {name=l31 sig_type=std_logic lab=down_enable_stack}
C {lab_pin.sym} 640 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {2 fins: precharges the enable while the clock is low} 710 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 400 0 0 {name=N9 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 370 0 0 {name=l33 sig_type=std_logic lab=down_enable}
C {lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 fins: reset discharges the enable} 1130 360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 400 0 0 {name=N10 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1480 370 0 0 {name=l37 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 1440 400 0 0 {name=l38 sig_type=std_logic lab=down_enable}
C {lab_pin.sym} 1480 430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {4 fins: restore ends the pulse into the output stages} 1550 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 400 0 0 {name=N11 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1900 370 0 0 {name=l41 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 1860 400 0 0 {name=l42 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1900 430 0 0 {name=l43 sig_type=std_logic lab=down_pulse_b_stack}
C {lab_pin.sym} 1900 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {4 fins: sharp start of the pulse into the output stages} 1970 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2300 400 0 0 {name=N12 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2320 370 0 0 {name=l45 sig_type=std_logic lab=down_pulse_b_stack}
C {lab_pin.sym} 2280 400 0 0 {name=l46 sig_type=std_logic lab=down_enable}
C {lab_pin.sym} 2320 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {4 fins: armed only after a reset} 2390 360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 600 0 0 {name=N13 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 220 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 fin, light load on the pulse nodes: both pulses on sets reset} 290 560 0 0 0.2 0.2 {}
C {devices/nfet.sym} 620 600 0 0 {name=N14 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 640 570 0 0 {name=l53 sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 600 600 0 0 {name=l54 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 640 630 0 0 {name=l55 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 640 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {1 fin, light load on the pulse nodes: both pulses on sets reset} 710 560 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 600 0 0 {name=N15 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1060 570 0 0 {name=l57 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1060 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: gate low blocks the pull-down} 1130 560 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 600 0 0 {name=N16 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 570 0 0 {name=l61 sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 1440 600 0 0 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1480 630 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: gate low holds reset without a clock} 1550 560 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1880 600 0 0 {name=N17 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1900 570 0 0 {name=l65 sig_type=std_logic lab=reset_pull}
C {lab_pin.sym} 1860 600 0 0 {name=l66 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 1900 630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {1 fin, light load on the pulse nodes: releases reset} 1970 560 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2300 600 0 0 {name=N18 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2320 570 0 0 {name=l69 sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 2280 600 0 0 {name=l70 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 2320 630 0 0 {name=l71 sig_type=std_logic lab=reset_pull}
C {lab_pin.sym} 2320 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin, light load on the pulse nodes: releases reset} 2390 560 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 800 0 0 {name=N19 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 770 0 0 {name=l73 sig_type=std_logic lab=reset_middle}
C {lab_pin.sym} 180 800 0 0 {name=l74 sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 220 830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {1 fin, l 20n: reset delay against dead zone} 290 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 800 0 0 {name=N20 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 640 770 0 0 {name=l77 sig_type=std_logic lab=reset_middle}
C {lab_pin.sym} 600 800 0 0 {name=l78 sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 640 830 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 800 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin, l 20n: reset delay against dead zone} 710 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 800 0 0 {name=N21 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l81 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 800 0 0 {name=l82 sig_type=std_logic lab=reset_middle}
C {lab_pin.sym} 1060 830 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1 fin, l 20n: reset delay against dead zone} 1130 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 800 0 0 {name=N22 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 770 0 0 {name=l85 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1440 800 0 0 {name=l86 sig_type=std_logic lab=reset_middle}
C {lab_pin.sym} 1480 830 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin, l 20n: reset delay against dead zone} 1550 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 800 0 0 {name=N23 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1900 770 0 0 {name=l89 sig_type=std_logic lab=up_first}
C {lab_pin.sym} 1860 800 0 0 {name=l90 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 1900 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 800 0 0 {name=l92 sig_type=std_logic lab=vss}
T {3 fins: first of two inversions for the complement} 1970 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2300 800 0 0 {name=N24 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 2320 770 0 0 {name=l93 sig_type=std_logic lab=up_first}
C {lab_pin.sym} 2280 800 0 0 {name=l94 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 2320 830 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {3 fins: first of two inversions for the complement} 2390 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1000 0 0 {name=N25 model=nmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 220 970 0 0 {name=l97 sig_type=std_logic lab=upb}
C {lab_pin.sym} 180 1000 0 0 {name=l98 sig_type=std_logic lab=up_first}
C {lab_pin.sym} 220 1030 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
T {16 fins: 160 fins of steering switch gates} 290 960 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 1000 0 0 {name=N26 model=pmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 640 970 0 0 {name=l101 sig_type=std_logic lab=upb}
C {lab_pin.sym} 600 1000 0 0 {name=l102 sig_type=std_logic lab=up_first}
C {lab_pin.sym} 640 1030 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1000 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {16 fins: 160 fins of steering switch gates} 710 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 1000 0 0 {name=N27 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1060 970 0 0 {name=l105 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1030 0 0 {name=l107 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1060 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
T {2 fins: pass gate always on, matches one inverter delay} 1130 960 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 1000 0 0 {name=N28 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 970 0 0 {name=l109 sig_type=std_logic lab=up_pulse_b}
C {lab_pin.sym} 1440 1000 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1030 0 0 {name=l111 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1480 1000 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {2 fins: pass gate always on, matches one inverter delay} 1550 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 1000 0 0 {name=N29 model=nmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 1900 970 0 0 {name=l113 sig_type=std_logic lab=up}
C {lab_pin.sym} 1860 1000 0 0 {name=l114 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1900 1030 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
T {16 fins: 160 fins of steering switch gates} 1970 960 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2300 1000 0 0 {name=N30 model=pmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 2320 970 0 0 {name=l117 sig_type=std_logic lab=up}
C {lab_pin.sym} 2280 1000 0 0 {name=l118 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 2320 1030 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1000 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {16 fins: 160 fins of steering switch gates} 2390 960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1200 0 0 {name=N31 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 220 1170 0 0 {name=l121 sig_type=std_logic lab=dn_first}
C {lab_pin.sym} 180 1200 0 0 {name=l122 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 220 1230 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {3 fins: first of two inversions for the complement} 290 1160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 1200 0 0 {name=N32 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 640 1170 0 0 {name=l125 sig_type=std_logic lab=dn_first}
C {lab_pin.sym} 600 1200 0 0 {name=l126 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 640 1230 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1200 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {3 fins: first of two inversions for the complement} 710 1160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 1200 0 0 {name=N33 model=nmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 1060 1170 0 0 {name=l129 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1020 1200 0 0 {name=l130 sig_type=std_logic lab=dn_first}
C {lab_pin.sym} 1060 1230 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {16 fins: 160 fins of steering switch gates} 1130 1160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 1200 0 0 {name=N34 model=pmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 1480 1170 0 0 {name=l133 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1440 1200 0 0 {name=l134 sig_type=std_logic lab=dn_first}
C {lab_pin.sym} 1480 1230 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {16 fins: 160 fins of steering switch gates} 1550 1160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1880 1200 0 0 {name=N35 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1900 1170 0 0 {name=l137 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 1860 1200 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1230 0 0 {name=l139 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 1900 1200 0 0 {name=l140 sig_type=std_logic lab=vss}
T {2 fins: pass gate always on, matches one inverter delay} 1970 1160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 2300 1200 0 0 {name=N36 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2320 1170 0 0 {name=l141 sig_type=std_logic lab=down_pulse_b}
C {lab_pin.sym} 2280 1200 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1230 0 0 {name=l143 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 2320 1200 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {2 fins: pass gate always on, matches one inverter delay} 2390 1160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 1400 0 0 {name=N37 model=nmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 220 1370 0 0 {name=l145 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 1400 0 0 {name=l146 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 220 1430 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l148 sig_type=std_logic lab=vss}
T {16 fins: 160 fins of steering switch gates} 290 1360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 1400 0 0 {name=N38 model=pmos_rvt l=20n nfin=4 m=4}
C {lab_pin.sym} 640 1370 0 0 {name=l149 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 1400 0 0 {name=l150 sig_type=std_logic lab=down_pass}
C {lab_pin.sym} 640 1430 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1400 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {16 fins: 160 fins of steering switch gates} 710 1360 0 0 0.2 0.2 {}
