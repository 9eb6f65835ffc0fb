v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=in}
C {opin.sym} 40 70 0 0 {name=p2 lab=out}
C {ipin.sym} 40 100 0 0 {name=p3 lab=bias}
C {iopin.sym} 40 130 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 160 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=6 m=1}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {6 fins: turns the switch fully on within a few ps} 160 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 460 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=6 m=1}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {6 fins: input inverter} 420 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 100 0 0 {name=N3 model=pmos_rvt l=160n nfin=4 m=32}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {128 fins at 160n: about 2 percent current mismatch} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {16 fins: drops under 50 mV, so the source stays saturated at ss} 940 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=40 m=1}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {40 fins: empties 32 c units to under 0.1 mV in the 2 ns low half period} 1200 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 100 0 0 {name=N6 model=pmos_rvt l=40n nfin=8 m=1}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {8 fins at 40n: a low threshold keeps the ramp short of the source's headroom} 1460 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1760 100 0 0 {name=N7 model=nmos_rvt l=40n nfin=32 m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1740 100 0 0 {name=l26 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1780 130 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {32 fins at 40n: sets the threshold, sized for matching of the flash taps} 1720 145 0 0 0.2 0.2 {}
C {capa.sym} 2020 100 0 0 {name=C1 m=1 value="'k*38f*cscale'"}
C {lab_pin.sym} 2020 70 0 0 {name=l29 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2020 130 0 0 {name=l30 sig_type=std_logic lab=vss}
T {k c units of 38f} 1980 145 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=C100 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 270 0 0 {name=l31 sig_type=std_logic lab=inb}
C {lab_pin.sym} 200 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 460 300 0 0 {name=C101 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 270 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 720 300 0 0 {name=C102 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 270 0 0 {name=l35 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 720 330 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 980 300 0 0 {name=C103 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 270 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 330 0 0 {name=l38 sig_type=std_logic lab=vss}
