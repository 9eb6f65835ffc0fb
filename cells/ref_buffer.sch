v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=in}
C {opin.sym} 40 80 0 0 {name=p2 lab=out}
C {iopin.sym} 40 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} 40 160 0 0 {name=p4 lab=vss}
C {capa.sym} 200 600 0 0 {name=C1 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 570 0 0 {name=lc0a sig_type=std_logic lab=middle}
C {lab_pin.sym} 200 630 0 0 {name=lc0b sig_type=std_logic lab=vss}
C {capa.sym} 360 600 0 0 {name=C2 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 360 570 0 0 {name=lc1a sig_type=std_logic lab=out}
C {lab_pin.sym} 360 630 0 0 {name=lc1b sig_type=std_logic lab=vss}
C {devices/nfet.sym} 200 200 0 0 {name=N1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=middle}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2 fins: light load on the 200 ohm source} 290 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 620 200 0 0 {name=N2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l5 sig_type=std_logic lab=middle}
C {lab_pin.sym} 600 200 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: matches the nmos for duty} 710 160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1040 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=2 m=4}
C {lab_pin.sym} 1060 170 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 200 0 0 {name=l10 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1060 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 fins: about ten gate inputs and wire} 1130 160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1460 200 0 0 {name=N4 model=pmos_rvt l=20n nfin=2 m=4}
C {lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1440 200 0 0 {name=l14 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1480 230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {8 fins: equal rise and fall into the load} 1550 160 0 0 0.2 0.2 {}
