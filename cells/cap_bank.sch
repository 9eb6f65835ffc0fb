v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=node}
C {ipin.sym} 40 70 0 0 {name=p2 lab=band[4:0]}
C {iopin.sym} 40 100 0 0 {name=p3 lab=vss}
C {capa.sym} 200 100 0 0 {name=C1 m=1 value="'1*36f*cscale'"}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=plate0}
T {one unit of 36 fF: about 7 percent of the band 0 node load} 160 145 0 0 0.2 0.2 {}
C {capa.sym} 460 100 0 0 {name=C2 m=1 value="'2*36f*cscale'"}
C {lab_pin.sym} 460 70 0 0 {name=l3 sig_type=std_logic lab=node}
C {lab_pin.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=plate1}
T {2 units} 420 145 0 0 0.2 0.2 {}
C {capa.sym} 720 100 0 0 {name=C3 m=1 value="'4*36f*cscale'"}
C {lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=node}
C {lab_pin.sym} 720 130 0 0 {name=l6 sig_type=std_logic lab=plate2}
T {4 units} 680 145 0 0 0.2 0.2 {}
C {capa.sym} 980 100 0 0 {name=C4 m=1 value="'8*36f*cscale'"}
C {lab_pin.sym} 980 70 0 0 {name=l7 sig_type=std_logic lab=node}
C {lab_pin.sym} 980 130 0 0 {name=l8 sig_type=std_logic lab=plate3}
T {8 units} 940 145 0 0 0.2 0.2 {}
C {capa.sym} 1240 100 0 0 {name=C5 m=1 value="'16*36f*cscale'"}
C {lab_pin.sym} 1240 70 0 0 {name=l9 sig_type=std_logic lab=node}
C {lab_pin.sym} 1240 130 0 0 {name=l10 sig_type=std_logic lab=plate4}
T {16 units} 1200 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1520 70 0 0 {name=l11 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 1480 100 0 0 {name=l12 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1520 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {1 x 16 fins: on resistance times its capacitor near 12 ps, lvt for a low on resistance} 1460 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 260 0 0 {name=N2 model=nmos_lvt l=20n nfin=16 m=2}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 180 260 0 0 {name=l16 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2 x 16 fins: scaled with its capacitor} 160 305 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 260 0 0 {name=N3 model=nmos_lvt l=20n nfin=16 m=4}
C {lab_pin.sym} 480 230 0 0 {name=l19 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 440 260 0 0 {name=l20 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 480 290 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 260 0 0 {name=l22 sig_type=std_logic lab=vss}
T {4 x 16 fins: scaled with its capacitor} 420 305 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 260 0 0 {name=N4 model=nmos_lvt l=20n nfin=16 m=8}
C {lab_pin.sym} 740 230 0 0 {name=l23 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 700 260 0 0 {name=l24 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 740 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {8 x 16 fins: scaled with its capacitor} 680 305 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 260 0 0 {name=N5 model=nmos_lvt l=20n nfin=16 m=16}
C {lab_pin.sym} 1000 230 0 0 {name=l27 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 960 260 0 0 {name=l28 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1000 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {16 x 16 fins: scaled with its capacitor} 940 305 0 0 0.2 0.2 {}
C {capa.sym} 1240 260 0 0 {name=C6 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 230 0 0 {name=l31 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 1240 290 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1500 260 0 0 {name=C7 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 230 0 0 {name=l33 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1500 290 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 200 420 0 0 {name=C8 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 390 0 0 {name=l35 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 200 450 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 460 420 0 0 {name=C9 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 390 0 0 {name=l37 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 460 450 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 720 420 0 0 {name=C10 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 390 0 0 {name=l39 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 720 450 0 0 {name=l40 sig_type=std_logic lab=vss}
