v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=up}
C {ipin.sym} 40 70 0 0 {name=p2 lab=upb}
C {ipin.sym} 40 100 0 0 {name=p3 lab=dn}
C {ipin.sym} 40 130 0 0 {name=p4 lab=dnb}
C {iopin.sym} 40 160 0 0 {name=p5 lab=ring_top}
C {iopin.sym} 40 190 0 0 {name=p6 lab=rail}
C {iopin.sym} 40 220 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 250 0 0 {name=p8 lab=vss}
C {devices/pfet.sym} 200 100 0 0 {name=N1 model=pmos_slvt l=40n nfin=16 m=35}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=main}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {35 of 64 units: the ring share that never switches} 160 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 100 0 0 {name=N2 model=pmos_slvt l=40n nfin=16 m=13}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=up_share}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {13 of 64 units: 0.26 of the 50 ring units, sent to the ring while up is high; 0.22 left beta 0.16 at ss} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N3 model=pmos_slvt l=40n nfin=16 m=15}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=down_share}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {15 of 64 units: 0.30 of the 50 ring units, taken from the ring while dn is high, for the same share as up} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_slvt l=40n nfin=16 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {one unit, diode: sets the common gate of the divider} 940 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1240 100 0 0 {name=N5 model=pmos_slvt l=20n nfin=4 m=93}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=main}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {always on: matches the drop of the dn units, 35/15 of a switch} 1200 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 100 0 0 {name=N6 model=pmos_slvt l=20n nfin=4 m=40}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=up_share}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {160 fins: passes 0.5 mA at tt with a small drop, slvt for the low gate drive} 1460 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 200 260 0 0 {name=N7 model=pmos_slvt l=20n nfin=4 m=40}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=up}
C {lab_pin.sym} 220 290 0 0 {name=l27 sig_type=std_logic lab=up_share}
C {lab_pin.sym} 220 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {same as its pair} 160 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 260 0 0 {name=N8 model=pmos_slvt l=20n nfin=4 m=40}
C {lab_pin.sym} 480 230 0 0 {name=l29 sig_type=std_logic lab=rail}
C {lab_pin.sym} 440 260 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 480 290 0 0 {name=l31 sig_type=std_logic lab=down_share}
C {lab_pin.sym} 480 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {same as the up switches} 420 305 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 260 0 0 {name=N9 model=pmos_slvt l=20n nfin=4 m=40}
C {lab_pin.sym} 740 230 0 0 {name=l33 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 700 260 0 0 {name=l34 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 740 290 0 0 {name=l35 sig_type=std_logic lab=down_share}
C {lab_pin.sym} 740 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {same as its pair} 680 305 0 0 0.2 0.2 {}
C {devices/nfet.sym} 980 260 0 0 {name=N10 model=nmos_lvt l=40n nfin=8 m=64}
C {lab_pin.sym} 1000 230 0 0 {name=l37 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 960 260 0 0 {name=l38 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1000 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {512 fins: holds the dummy node about 50 mV under the rail at tt} 940 305 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 260 0 0 {name=N11 model=nmos_slvt l=40n nfin=8 m=16}
C {lab_pin.sym} 1260 230 0 0 {name=l41 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 260 0 0 {name=l42 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1260 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {128 fins: keeps the gate low enough for the divider to saturate, with a log law} 1200 305 0 0 0.2 0.2 {}
C {capa.sym} 1500 260 0 0 {name=C1 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 230 0 0 {name=l45 sig_type=std_logic lab=main}
C {lab_pin.sym} 1500 290 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 200 420 0 0 {name=C2 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 390 0 0 {name=l47 sig_type=std_logic lab=up_share}
C {lab_pin.sym} 200 450 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 460 420 0 0 {name=C3 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 390 0 0 {name=l49 sig_type=std_logic lab=down_share}
C {lab_pin.sym} 460 450 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 720 420 0 0 {name=C4 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 390 0 0 {name=l51 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 450 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 980 420 0 0 {name=C5 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 390 0 0 {name=l53 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 980 450 0 0 {name=l54 sig_type=std_logic lab=vss}
