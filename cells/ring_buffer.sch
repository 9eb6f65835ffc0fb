v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=in}
C {opin.sym} 40 70 0 0 {name=p2 lab=out}
C {iopin.sym} 40 100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 40 130 0 0 {name=p4 lab=vss}
C {capa.sym} 200 100 0 0 {name=C1 m=1 value="'10f*cscale'"}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=gate}
T {ac coupling: the ring swings from vss to its rail only} 160 145 0 0 0.2 0.2 {}
C {res.sym} 460 100 0 0 {name=R1 m=1 value="'200k*rscale'"}
C {lab_pin.sym} 460 70 0 0 {name=l3 sig_type=std_logic lab=first}
C {lab_pin.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=gate}
T {self bias at the trip point, 2 ns with the coupling} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N1 model=pmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l5 sig_type=std_logic lab=first}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 740 130 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {4 fins: small load on the ring node} 680 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l9 sig_type=std_logic lab=first}
C {lab_pin.sym} 960 100 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1000 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {4 fins: small load on the ring node} 940 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 100 0 0 {name=N3 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 100 0 0 {name=l14 sig_type=std_logic lab=first}
C {lab_pin.sym} 1260 130 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {8 fins: divider input and clock switch at 3.75 GHz} 1200 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1500 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1520 70 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 100 0 0 {name=l18 sig_type=std_logic lab=first}
C {lab_pin.sym} 1520 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {8 fins: divider input and clock switch at 3.75 GHz} 1460 145 0 0 0.2 0.2 {}
C {capa.sym} 200 260 0 0 {name=C2 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 230 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 290 0 0 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 460 260 0 0 {name=C3 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 230 0 0 {name=l23 sig_type=std_logic lab=first}
C {lab_pin.sym} 460 290 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 720 260 0 0 {name=C4 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 230 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 290 0 0 {name=l26 sig_type=std_logic lab=vss}
