v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=vtail}
C {iopin.sym} 40 70 0 0 {name=p2 lab=ring_top}
C {iopin.sym} 40 100 0 0 {name=p3 lab=rail}
C {ipin.sym} 40 130 0 0 {name=p4 lab=band[4:0]}
C {opin.sym} 40 160 0 0 {name=p5 lab=out}
C {iopin.sym} 40 190 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 220 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} 200 100 0 0 {name=N1 model=pmos_rvt l=40n nfin=4 m=256}
C {lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 220 130 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {256 x 4 fins: 256 times the tdc_dac unit diode, about 2.8 mA at tt, four times the integral dac full scale} 160 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 460 100 0 0 {name=N2 model=pmos_lvt l=40n nfin=8 m=250}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=rail}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2000 fins: about 2.5 mA at tt with the rail near 0.34 V, 40n and large area for flicker, lvt for headroom} 420 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 100 0 0 {name=N3 model=nmos_lvt l=40n nfin=8 m=250}
C {lab_pin.sym} 740 70 0 0 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 740 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {same size as the pmos: twice minimum length for flicker} 680 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 980 100 0 0 {name=N4 model=pmos_lvt l=40n nfin=8 m=250}
C {lab_pin.sym} 1000 70 0 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1000 130 0 0 {name=l15 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1000 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2000 fins: about 2.5 mA at tt with the rail near 0.34 V, 40n and large area for flicker, lvt for headroom} 940 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1240 100 0 0 {name=N5 model=nmos_lvt l=40n nfin=8 m=250}
C {lab_pin.sym} 1260 70 0 0 {name=l17 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1260 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {same size as the pmos: twice minimum length for flicker} 1200 145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1500 100 0 0 {name=N6 model=pmos_lvt l=40n nfin=8 m=250}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2000 fins: about 2.5 mA at tt with the rail near 0.34 V, 40n and large area for flicker, lvt for headroom} 1460 145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 200 260 0 0 {name=N7 model=nmos_lvt l=40n nfin=8 m=250}
C {lab_pin.sym} 220 230 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 220 290 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {same size as the pmos: twice minimum length for flicker} 160 305 0 0 0.2 0.2 {}
C {cap_bank.sym} 460 260 0 0 {name=x1}
C {lab_pin.sym} 400 250 0 0 {name=l29 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 400 270 0 0 {name=l30 sig_type=std_logic lab=band[4:0]}
C {lab_pin.sym} 520 250 0 0 {name=l31 sig_type=std_logic lab=vss}
T {band capacitors of this stage} 420 320 0 0 0.2 0.2 {}
C {cap_bank.sym} 720 260 0 0 {name=x2}
C {lab_pin.sym} 660 250 0 0 {name=l32 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 660 270 0 0 {name=l33 sig_type=std_logic lab=band[4:0]}
C {lab_pin.sym} 780 250 0 0 {name=l34 sig_type=std_logic lab=vss}
T {band capacitors of this stage} 680 320 0 0 0.2 0.2 {}
C {cap_bank.sym} 980 260 0 0 {name=x3}
C {lab_pin.sym} 920 250 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 270 0 0 {name=l36 sig_type=std_logic lab=band[4:0]}
C {lab_pin.sym} 1040 250 0 0 {name=l37 sig_type=std_logic lab=vss}
T {band capacitors of this stage} 940 320 0 0 0.2 0.2 {}
C {capa.sym} 1240 260 0 0 {name=C1 m=1 value="'185f*cscale'"}
C {lab_pin.sym} 1240 230 0 0 {name=l38 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1240 290 0 0 {name=l39 sig_type=std_logic lab=vss}
T {fixed load: places band 0 near 5 GHz at tt} 1200 305 0 0 0.2 0.2 {}
C {capa.sym} 1500 260 0 0 {name=C2 m=1 value="'185f*cscale'"}
C {lab_pin.sym} 1500 230 0 0 {name=l40 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1500 290 0 0 {name=l41 sig_type=std_logic lab=vss}
C {capa.sym} 200 420 0 0 {name=C3 m=1 value="'185f*cscale'"}
C {lab_pin.sym} 200 390 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 450 0 0 {name=l43 sig_type=std_logic lab=vss}
C {capa.sym} 460 420 0 0 {name=C4 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 460 390 0 0 {name=l44 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 460 450 0 0 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} 720 420 0 0 {name=C5 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 720 390 0 0 {name=l46 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 720 450 0 0 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} 980 420 0 0 {name=C6 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 980 390 0 0 {name=l48 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 450 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 1240 420 0 0 {name=C7 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1240 390 0 0 {name=l50 sig_type=std_logic lab=ring_top}
C {lab_pin.sym} 1240 450 0 0 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 1500 420 0 0 {name=C8 m=1 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 390 0 0 {name=l52 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1500 450 0 0 {name=l53 sig_type=std_logic lab=vss}
