v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 40 40 0 0 {name=p1 lab=ibias}
C {iopin.sym} 40 70 0 0 {name=p2 lab=vdd}
C {iopin.sym} 40 100 0 0 {name=p3 lab=vss}
C {devices/nfet.sym} 200 100 0 0 {name=N1 model=nmos_rvt l=160n nfin=2 m=32}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {64 fins at 160n: weak inversion, so the core current is ptat, and matched} 160 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt l=160n nfin=2 m=256}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=degen}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {eight times the unit side} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt l=160n nfin=2 m=16}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror top, long for matching} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_rvt l=160n nfin=2 m=16}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {mirror top} 940 145 0 0 0.2 0.2 {}
C {res.sym} 1240 100 0 0 {name=R1 m=1 value="'20k*rscale'"}
C {lab_pin.sym} 1240 70 0 0 {name=l17 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1240 130 0 0 {name=l18 sig_type=std_logic lab=vss}
T {n vt ln 8 across it: about 3 uA in the core at tt} 1200 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 100 0 0 {name=N5 model=nmos_rvt l=160n nfin=2 m=4}
C {lab_pin.sym} 1520 70 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 100 0 0 {name=l20 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1520 130 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l22 sig_type=std_logic lab=vss}
T {ptat share: an eighth of the core, set so the tail current at a held trim has near zero tc} 1460 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1760 100 0 0 {name=N6 model=pmos_rvt l=800n nfin=1 m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} 1740 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 130 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {weak pull-up of the start-up sense node} 1720 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2020 100 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 m=4}
C {lab_pin.sym} 2040 70 0 0 {name=l27 sig_type=std_logic lab=start}
C {lab_pin.sym} 2000 100 0 0 {name=l28 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2040 130 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l30 sig_type=std_logic lab=vss}
T {lvt: holds start low once the core runs, with the core gate near 0.3 V} 1980 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 300 0 0 {name=N8 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 220 270 0 0 {name=l31 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 180 300 0 0 {name=l32 sig_type=std_logic lab=start}
C {lab_pin.sym} 220 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {kicks the core out of the zero state} 160 345 0 0 0.2 0.2 {}
C {capa.sym} 460 500 0 0 {name=C100 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 470 0 0 {name=l35 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 460 530 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 720 500 0 0 {name=C101 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 470 0 0 {name=l37 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 720 530 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 980 500 0 0 {name=C102 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 470 0 0 {name=l39 sig_type=std_logic lab=degen}
C {lab_pin.sym} 980 530 0 0 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 1240 500 0 0 {name=C103 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 470 0 0 {name=l41 sig_type=std_logic lab=start}
C {lab_pin.sym} 1240 530 0 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 1500 500 0 0 {name=C104 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 470 0 0 {name=l43 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 530 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/pfet.sym} 460 300 0 0 {name=N9 model=pmos_rvt l=160n nfin=2 m=4}
C {lab_pin.sym} 480 270 0 0 {name=l45 sig_type=std_logic lab=follow}
C {lab_pin.sym} 440 300 0 0 {name=l46 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 480 330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {feeds the vgs sense from the core, so the vgs loop starts with it} 420 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 300 0 0 {name=N10 model=nmos_rvt l=160n nfin=2 m=8}
C {lab_pin.sym} 740 270 0 0 {name=l49 sig_type=std_logic lab=follow}
C {lab_pin.sym} 700 300 0 0 {name=l50 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 740 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {its vgs falls about 0.3 mV/K: the negative tc} 680 345 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 300 0 0 {name=N11 model=nmos_lvt l=160n nfin=2 m=32}
C {lab_pin.sym} 1000 270 0 0 {name=l53 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 300 0 0 {name=l54 sig_type=std_logic lab=follow}
C {lab_pin.sym} 1000 330 0 0 {name=l55 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 1000 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {vgs share into ibias; lvt keeps follow off the rail at ss cold} 940 345 0 0 0.2 0.2 {}
C {res.sym} 1240 300 0 0 {name=R2 m=1 value="'100k*rscale'"}
C {lab_pin.sym} 1240 270 0 0 {name=l57 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 1240 330 0 0 {name=l58 sig_type=std_logic lab=vss}
T {vgs over r: about 2.9 uA at tt} 1200 345 0 0 0.2 0.2 {}
C {capa.sym} 1760 500 0 0 {name=C105 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1760 470 0 0 {name=l59 sig_type=std_logic lab=follow}
C {lab_pin.sym} 1760 530 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 2020 500 0 0 {name=C106 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 2020 470 0 0 {name=l61 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 2020 530 0 0 {name=l62 sig_type=std_logic lab=vss}
