v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow on reload} -40 0 0 0 0.3 0.3 {}
T {2 fins, minimum} 110 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 80 0 1 {name=l1 lab=load_n}
C {devices/lab_pin.sym} -20 110 0 0 {name=l2 lab=tc}
C {devices/lab_pin.sym} 20 140 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
C {sym/pfet.sym} 0 250 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 lab=load_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=s}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=vdd}
C {sym/nfet.sym} 0 390 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 360 0 1 {name=l9 lab=load_n}
C {devices/lab_pin.sym} -20 390 0 0 {name=l10 lab=tc}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 lab=load_m}
C {devices/lab_pin.sym} 20 390 0 1 {name=l12 lab=vss}
C {sym/nfet.sym} 0 530 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l13 lab=load_m}
C {devices/lab_pin.sym} -20 530 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 20 560 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 530 0 1 {name=l16 lab=vss}
C {sym/pfet.sym} 0 670 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 640 0 1 {name=l17 lab=load}
C {devices/lab_pin.sym} -20 670 0 0 {name=l18 lab=load_n}
C {devices/lab_pin.sym} 20 700 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l20 lab=vdd}
C {sym/nfet.sym} 0 810 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 780 0 1 {name=l21 lab=load}
C {devices/lab_pin.sym} -20 810 0 0 {name=l22 lab=load_n}
C {devices/lab_pin.sym} 20 840 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 810 0 1 {name=l24 lab=vss}
T {swallow flip-flop} -40 990 0 0 0.3 0.3 {}
T {2 fins, minimum} 110 1030 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1100 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l25 lab=ffs_x}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l26 lab=load}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l28 lab=vdd}
C {sym/pfet.sym} 0 1240 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l29 lab=ffs_a}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l31 lab=ffs_x}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l32 lab=vdd}
C {sym/nfet.sym} 0 1380 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l33 lab=ffs_a}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l34 lab=load}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l36 lab=vss}
C {sym/pfet.sym} 0 1520 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l37 lab=ffs_b}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l40 lab=vdd}
C {sym/nfet.sym} 0 1660 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l41 lab=ffs_b}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l42 lab=ffs_a}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l43 lab=ffs_w}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l44 lab=vss}
C {sym/nfet.sym} 0 1800 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l45 lab=ffs_w}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l48 lab=vss}
C {sym/pfet.sym} 0 1940 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l49 lab=mcn}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l50 lab=ffs_b}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l52 lab=vdd}
C {sym/nfet.sym} 0 2080 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l53 lab=mcn}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l55 lab=ffs_v}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l56 lab=vss}
C {sym/nfet.sym} 0 2220 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l57 lab=ffs_v}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l58 lab=ffs_b}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l60 lab=vss}
T {mc driver} 580 0 0 0 0.3 0.3 {}
T {3 fins: mc crosses to the prescaler} 730 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 110 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 80 0 1 {name=l61 lab=mc}
C {devices/lab_pin.sym} 600 110 0 0 {name=l62 lab=mcn}
C {devices/lab_pin.sym} 640 140 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 640 110 0 1 {name=l64 lab=vdd}
C {sym/nfet.sym} 620 250 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 640 220 0 1 {name=l65 lab=mc}
C {devices/lab_pin.sym} 600 250 0 0 {name=l66 lab=mcn}
C {devices/lab_pin.sym} 640 280 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 640 250 0 1 {name=l68 lab=vss}
T {wire loads} 1280 -100 0 0 0.3 0.3 {}
C {devices/capa.sym} 1320 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l69 lab=load_n}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1480 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l71 lab=load_m}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 1640 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l73 lab=load}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l75 lab=ffs_a}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1960 0 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l77 lab=ffs_b}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 2120 0 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l79 lab=ffs_w}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1320 140 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1320 110 0 0 {name=l81 lab=ffs_v}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1480 140 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l83 lab=mcn}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1640 140 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1640 110 0 0 {name=l85 lab=ffs_x}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 1800 140 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 110 0 0 {name=l87 lab=mc}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l88 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -280 0 0 {name=p2 lab=tc}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=s}
C {devices/opin.sym} -300 -240 0 0 {name=p4 lab=mc}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
