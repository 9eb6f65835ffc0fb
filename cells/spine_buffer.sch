v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=3 m=10}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20 n and 30 p fins: small input load on the segment} 90 30 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2 m=10}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 n and 30 p fins: small input load on the segment} 510 30 0 0 0.2 0.2 {}
C {devices/pfet.sym} 840 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=3 m=40}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {80 n and 120 p fins: drives 60 fF and two inputs at 3.75 GHz} 930 30 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=2 m=40}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {80 n and 120 p fins: drives 60 fF and two inputs at 3.75 GHz} 1350 30 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C1 m=1 value='cwire*cscale'}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {capa.sym} 160 300 0 0 {name=C2 m=1 value='cwire*cscale'}
C {lab_pin.sym} 160 270 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 160 330 0 0 {name=l20 sig_type=std_logic lab=vss}
